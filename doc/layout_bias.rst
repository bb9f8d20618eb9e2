Bias layout
===========

The bias block is the periphery's bias generator, drawn once for an array of
up to 64 columns. ``layout/bias.py``, a KLayout script, places the kit's PCells
in five rows and routes them on straight tracks. The cell is 112.06 x 58.13 um
(6,514 um2). Each row carries its gate and drain tracks on Metal2 above it, and
the sources run down to a well tap rail (PMOS) or to the substrate tie along
the bottom (NMOS). Nets that leave a row go to vertical Metal3 spines at the
right of the rows. The three MIMs lie over the rows, and the resistors stand
beside the spines. Each column's tail units, J and its cascode, and pedestal
are drawn in the slice, in column_amp and output_mirror.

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
Tail reference         ``DRD``, R = XMb0                     14/2 um devices (ng=2)
J reference            ``DRD``, R = XMjd                     4/8 um devices
Top                    XMk1, XMb1                            at the left of the row
=====================  ====================================  ==========================================

The four dummies are in ``cells/bias.spice`` with all terminals on VDD, and
LVS drops them.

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

Every port but VDD and VSS is labelled on its Metal3 spine: IBIAS, VJ, VJC,
VBP, VCP, VCN, VCNO and VMID. VDD is labelled on the Metal1 strap at the left
of the rows and VSS on the substrate tie rail along the bottom.

Verification
------------

In ``make signoff`` on commit d74a8b9 the bias configuration ended in SIGNOFF
PASS: no DRC violation, LVS matched (27 devices and 10 ports), 288.4 fF of
wiring capacitance, and a swing through the extracted path of 11.40 uA (tt),
11.96 uA (ss_cold) and 10.57 uA (ff_hot). The project's layout rules found no
violation.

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

    $PYTHON_EXE scripts/layout_png.py bias build/gds/bias.gds doc/layout_bias.png
