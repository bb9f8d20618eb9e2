Bias layout
===========

The bias block is drawn by ``layout/bias.py``, a KLayout script that places
the kit's PCells in five rows and routes them on straight tracks. The cell is
112.06 x 62.08 um (6,957 um2). Each row carries its gate and drain tracks on
Metal2 above it, and the sources run down to a well tap rail (PMOS) or to the
substrate tie along the bottom (NMOS). Nets that leave a row go to vertical
Metal3 spines at the right of the rows. The three MIMs lie over the rows, and
the resistors stand beside the spines.

.. image:: layout_bias.png

Rows
----

The rows are listed from the bottom up. A letter pattern reads left to right,
with D for a dummy whose terminals are all on VDD.

=====================  ====================================  ==========================================
Row                    Devices                               Placement
=====================  ====================================  ==========================================
NMOS                   XMn1, XMn0, XMn2, XMna and XMnb,      plain, over the substrate tie, with each
                       XMnd and XMne, then XMv2, XMv1 and    PMOS in a well and with a tap of its own
                       XMk2
Cascode copies         XMb3, XMb2, XMb4                      XMb2 right under the tail reference XMb0
Tail                   ``DTTRTTD``, R = XMb0, T = XMt1-4     14/2 um units (ng=2) at a 6.06 um pitch
J                      ``DJJRJJD``, R = XMjd, J = XMj1-4     4/8 um units at a 9.68 um pitch
Pedestal               XMk1, XMjc, XMb1, XMp, D              XMp centred right above XMjd
=====================  ====================================  ==========================================

The tail, cascode copy, J and pedestal rows share one vertical axis through
XMjd and XMb0, so each mirror's units are centred on their reference. Every
PMOS of these rows has the same orientation, with the source at the left.
XMp (4/20 um) cannot be built from the 4/8 um unit, so it sits directly
above XMjd, between XMb1 and a dummy of the unit size. The five dummies are in
``cells/bias.spice`` with all terminals on VDD, and LVS drops them.

Passives
--------

The filter resistors XRj and XRbp are rhigh PCells of eight strips (b = 7)
on the VDD well, which reaches under them from the PMOS rows. XRcp is an rppd
of six strips (b = 5) on the substrate. The schematic gives each resistor the
PCell's strip length (33.155 um and 32.725 um), so the models' length with
the bends stays 270 um and 200 um.

XCv (VMID over VSS) sits at the left, and XCj and XCbp share one Metal5
bottom plate on VDD, tied down through the tap rails. Each top plate drops
through a TopMetal1 tab and a via stack to Metal4 just below the MIMs, and
from there to its spine.

Ports
-----

======  =======  ============================================
Port    Layer    Label
======  =======  ============================================
IBIAS   Metal3   its spine
TAIL    Metal2   the tail row's track
JOUT    Metal2   the pedestal row's track
PED     Metal2   the pedestal row's track
VCP     Metal3   its spine
VCN     Metal3   its spine
VCNO    Metal3   its spine
VMID    Metal3   its spine
VDD     Metal1   the strap at the left of the rows
VSS     Metal1   the substrate tie rail along the bottom
======  =======  ============================================

Verification
------------

The following were run on the GDS from ``make gds``:

=============================================  =====================================================
Check                                          Result
=============================================  =====================================================
Kit DRC, one thread, no density                no violations
Kit antenna rules (``--antenna_only``)         no violations
LVS by ``signoff`` (Magic and netgen)          circuits match uniquely, device sizes read back
                                               from ``build/extracted/bias.spice`` equal the
                                               schematic's
Wiring capacitance (``bias.wiring_fF``)        397.6 fF
Path swing, bias extracted, tt                 9.279 uA
Path swing, bias extracted, ss_cold            9.536 uA
Path swing, bias extracted, ff_hot             8.108 uA
Path swing, schematic, tt                      9.279 uA
=============================================  =====================================================

The swing is at least 6 uA. The other blocks of the path bench (pixel4,
column_amp, sample_hold and output_mirror) have no layout, so signoff counts
the row as met on the schematic only, and ``signoff/pending`` holds it open.
The last line of ``signoff run signoff/bias.toml`` is therefore SIGNOFF OPEN.

Note that netgen does not compare a resistor's third terminal: a schematic
with XRj's body on VSS matched as well. The body is VDD in the extracted
netlist because Magic takes the NWell under an rhigh as its substrate
terminal. The kit's KLayout LVS deck joins it to the same well, behind the
well's ntap1 tie.

Rebuilding
----------

Draw the GDS and run the kit's DRC on one thread::

    make gds
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/bias.gds --topcell=bias --run_dir=/tmp/bias_drc --mp=1 --no_density

Run DRC, LVS, extraction and the path bench at tt, ss_cold and ff_hot::

    make cosim venv gds
    PATH=$PWD/build/venv/bin:$PATH signoff run signoff/bias.toml

Render the picture above from the GDS::

    $PYTHON_EXE scripts/layout_png_bias.py bias build/gds/bias.gds doc/layout_bias.png
