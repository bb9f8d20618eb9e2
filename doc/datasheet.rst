navpix column datasheet
=======================

navpix reads sixteen current-mode pixels through one column on IHP SG13G2,
with every analog device a 3.3 V thick-oxide transistor. Each pixel integrates
its photocurrent on its sense node for one 50 us frame. When the row is read,
the pixel's input PMOS and the column's reference PMOS share a 20 uA tail, the
sample-and-hold stores the column current, the pixel is reset, and the output
carries the difference of the two samples on a 2 uA pedestal. Light raises the
output current.

Operation
---------

A row slot is 20 clocks of the 10 MHz clock, and a frame is 25 slots, rows 0
to 15 in slots 0 to 15. One START pulse after RST_N begins continuous frames.
Later START pulses are ignored, and only RST_N stops the frames. Until START
every pixel is held in reset, so the reads of frame 0 are flagged as not valid.

.. list-table:: Timing of the slot of row k
   :header-rows: 1

   * - Clock
     - Action
   * - 0
     - SELB[k] low, SAMPLE high: the sample-and-hold tracks the signal current
   * - 8
     - SAMPLE low and XFER high on the same edge: the signal current is held and
       COL joins the output mirror
   * - 9
     - RST[k] high for one clock
   * - 10 to 18
     - the reset current settles, STROBE high in clocks 17 and 18
   * - end of 18
     - the next stage samples IOUT on the falling edge of STROBE
   * - end of 19
     - XFER low, SELB[k] high, ROW advances, which leaves IOUT steady for 100 ns
       after STROBE falls

In idle slots SAMPLE stays closed, so COL always has SAMPLE or XFER closed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog, pixels and level-shifter outputs
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - IBIAS
     - input
     - 5 uA sunk from the column
     - reference of every bias current
   * - VRST
     - input
     - 1.10 V
     - pixel reset level
   * - VREF
     - input
     - 0.85 V
     - pair reference, at the middle of the sense-node window
   * - IOUT
     - output
     - 2 uA pedestal plus signal, held between 1.4 and 2.6 V by the next stage
     - current sunk from the next stage's input
   * - CLK, RST_N, START
     - input
     - VDDD logic
     - 10 MHz clock, asynchronous reset, frame start
   * - STROBE, ROW[3:0]
     - output
     - VDDD logic
     - the next stage samples IOUT on the falling edge of STROBE

Performance
-----------

pixel4, sample_hold and bias are drawn, and the extracted figures simulate
their extracted netlists (capacitance only) with the other blocks from their
schematics. Extracted figures are from CI's ``signoff run`` on commit e29cd1a,
and schematic figures from ``signoff sim signoff/navpix.toml --schematic`` on
commit 5934d01 unless a commit is named. Open items are listed
in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Extracted
     - Schematic
     - Specification
   * - Output swing, dark to 100 pA
     - tt; ss_cold; ss_hot; ff_hot
     - 9.48; 9.80; 7.79; 8.76 uA
     - 9.21; 9.51; 7.57; 8.51 uA (commit 186109f)
     - 6 uA at least
   * - Nonlinearity, endpoint fit, nine points
     - tt
     - 1.58%
     - 1.46%
     - 2% at most
   * - Fixed-pattern sigma at 10 pA
     - tt, all 30 samples
     - 20.4 nA
     - 18.4 nA
     - 60 nA at most
   * - Read noise at the sense node, estimate from .noise
     - 85 C, four corners
     - 29.4 to 29.8 e-
     - 29.3 to 29.7 e-
     - 60 e- at most
   * - Reset kTC noise, not cancelled
     - computed from the sense-node capacitance
     - 42 e- at 27 C, 46 e- at 85 C
     -
     - reported
   * - Row settling, both samples
     - ss_cold
     - 0.068%
     - 0.052%
     - 0.5% at most
   * - Supply current averaged over a row
     - tt
     - 70.4 uA
     - 70.4 uA (commit 186109f)
     - 120 uA at most
   * - Sample-and-hold phase margin, dark pixel
     - four corners
     - 88.9 to 89.0 deg
     - 88.8 to 89.0 deg
     - 60 deg at least
   * - Image lag, pixel reset after a full-scale frame
     - four corners
     - 0.020 to 0.058%
     - 0.020 to 0.058%
     - 0.5% at most (project)
   * - Sense-node capacitance
     - tt, 85 C
     - 11.0 fF
     - 10.9 fF
     -
   * - Conversion, IOUT per photocurrent
     - tt
     - 9.5 uA per 100 pA
     - 9.2 uA per 100 pA (commit 186109f)
     -

Layout
------

Every block of the column core is drawn. Each is one KLayout script in ``layout/``, built by ``make gds``
from the kit's PCells. The pictures are made by ``scripts/layout_png.py``
from the built GDS.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
   * - pixel4
     - 10 x 40 um, four pixels at a 10 um pitch
     - TAIL, COLD, VRST and VSS run the full height on Metal2, so four cells
       stacked make the column
   * - sample_hold
     - 2,566 um2
     - the dummy shares the switch's memory-gate diffusion; the 3 pF MIM is
       one plate over the devices
   * - bias
     - 112 x 62 um
     - tail and J rows common-centroid about the reference diodes, with
       dummies at the row ends; the filter resistors lie on an NWell at VDD
   * - column_amp
     - 21.1 x 9.6 um
     - M_ref and its select dummy drawn as the pixel's input and select
   * - output_mirror
     - 90.3 x 18.1 um
     - M_o and its copy interdigitated ABBA in 12/12 um fingers, with dummies

.. image:: layout_pixel4.png
.. image:: layout_sample_hold.png
.. image:: layout_bias.png
.. image:: layout_column_amp.png
.. image:: layout_output_mirror.png

Changes from the 0.35 um design
-------------------------------

The reference architecture is the differential accumulation circuit of
Chmielewski, "Analysis and design of an image sensor in 0.35 um CMOS for data
compression at the focal plane of digital cameras", M.Sc. dissertation,
COPPE/UFRJ, 2009, section 5.2.3. It ran from 3.3 V with an NMOS input pair.
navpix changes it as follows.

Supply
   navpix must work down to 3.0 V at ss and -20 C. The tail and J are simple
   and cascoded PMOS sources, and the pixel's well sits on TAIL. The
   whole-column bench leaves at least 0.56 V across the tail at ss_cold and
   0.52 V at ss_hot during a 100 pA read (extracted, commit 5934d01).

Threshold
   The reference design's thresholds were 0.50 and -0.65 V (its Table 5.1).
   A characterisation run of 1 um by 1 um thick-oxide devices gave about 0.64
   and -0.73 V at ss and -20 C, and the body effect adds to that. There is no room for an NMOS pair above an NMOS reset
   level at 3.0 V, so the input device is a PMOS and the reset level is 1.10 V.

Junction capacitance
   The photodiode is 10 fF; the input gate, the reset junction and the wiring
   bring the sense node to the measured capacitance in the table above. Full
   scale is 100 pA for 50 us.

Swing
   The sense node swings from about 1.06 V after reset to about 0.62 V at full
   scale, centred on VREF. The reset sample follows a new reset, so the reset
   kTC noise is not cancelled and is reported apart.

Plots
-----

The plots are made by ``scripts/plot_datasheet.py`` from a signoff run; each
names its corner and commit.

.. image:: figures/linearity.png
.. image:: figures/loop_gain.png
.. image:: figures/noise.png
