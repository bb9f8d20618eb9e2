navpix column datasheet
=======================

navpix reads sixteen current-mode pixels through one column on IHP SG13G2,
with every analog device a 3.3 V thick-oxide transistor. Each pixel integrates
its photocurrent on its sense node for up to 49.6 us of a 52 us frame. When the
row is read, the pixel's input PMOS and the column's reference PMOS share a
20 uA tail, the sample-and-hold stores the column current, the pixel is reset
and held at VRST, and the output carries the difference of the two samples on
a 2 uA pedestal. Light raises the output current, and light far above full
scale reads at or above full scale. EXPOSE sets the integration time from one
row slot to the whole frame.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - IBIAS
     - 5 uA sunk from the column
   * - VRST, VREF
     - 1.10 V and 0.81 V, verified through 1 kohm (VRST) and 10 kohm (VREF)
   * - IOUT
     - held by the next stage between 1.4 and 2.6 V
   * - CLK
     - 10 MHz
   * - Photocurrent
     - 0 to 100 pA full scale at EXPOSE 25, on a 10 fF photodiode; any light up
       to 1 uA reads at or above full scale
   * - EXPOSE[4:0]
     - 0 to 31, taken at START and at each frame start
   * - Columns on one bias generator
     - 1 to 64

Every figure below is judged at four corners: tt (3.3 V, 27 C), ss_cold (3.0 V,
-20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), with the corner's
resistor and MIM models.

Operation
---------

A row slot is 20 clocks of the 10 MHz clock, and a frame is 26 slots, rows 0
to 15 in slots 0 to 15 and ten idle slots after them. One START pulse after
RST_N begins continuous frames. START must wait until the bias lines (VBP, VJ
and the cascode biases that follow them, each filtered) have settled after
the supplies and IBIAS rise. Reads taken earlier are wrong although VALID is
high, and a START 5 us after the supplies fails in this way. The wait for one
column is not characterised yet, and the start-up of a larger array is open
(``signoff/pending``, periphery_startup). Later START pulses are ignored, and
only RST_N stops the frames. Until START every pixel is held in reset, and
after START each row stays in reset until its first release, so no reset is
ever released at START.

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
     - RST[k] high, and held: the reset sample sees VRST through the reset
       switch and no light
   * - 10 to 18
     - the reset current settles, STROBE high in clocks 17 and 18
   * - end of 18
     - the next stage samples IOUT on the falling edge of STROBE
   * - end of 19
     - XFER low, SELB[k] high, ROW advances, which leaves IOUT steady for 100 ns
       after STROBE falls
   * - 12 of the next slot
     - RST[k] low: row k starts to integrate

Every reset is released at clock 12 of a slot with its row deselected. The row
read in that slot is then held at VRST, and in idle slots and before START an
idle pixel with its gate at VRST is selected in its place, so TAIL and COLD
are the same at every release. In idle slots SAMPLE stays closed, so COL
always has SAMPLE or XFER closed.

Exposure control
~~~~~~~~~~~~~~~~

The sequencer takes EXPOSE[4:0] at START and at the start of every frame. A
setting E from 1 to 24 gives each row a second reset in clocks 9 to 11 of the
slot E slots ahead of its read, released at clock 12, so each row integrates
for 20 E - 4 clocks. EXPOSE 25, 0 and every value above 25 give the whole
frame, 496 clocks. VALID is high on a read only when its row's last release
lay exactly E slots before it under the setting in force, so the reads of
frame 0 at the whole frame, and of rows whose second reset came under an
earlier setting, are flagged.

.. list-table:: Integration time and full scale against EXPOSE
   :header-rows: 1

   * - EXPOSE
     - Integration
     - Full-scale photocurrent
   * - 25 (0, 26 to 31)
     - 49.6 us
     - 100 pA
   * - 10
     - 19.6 us
     - 253 pA
   * - 2
     - 3.6 us
     - 1.39 nA
   * - 1
     - 1.6 us
     - 3.16 nA

The full scales are the model's at tt (``make signoff``, commit d34d020),
and the other corners differ by less than 1%. At EXPOSE 2 a read with the light
scaled to the whole frame's charge agrees with the whole-frame read within
0.80% (tt) to 1.09% (ss_hot) of full scale on the transistors (``exposure``
bench, same run). At EXPOSE 1 the sense node falls at about 0.28 V/us at
full scale while the sample-and-hold tracks it, and its sampling lag of about
30 ns takes part of the signal: the model needs 3.16 nA for full scale where
the integration time alone gives 3.10 nA, a gain 1.8% low at tt. The model
carries the lag at every setting.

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
     - 0.81 V
     - pair reference, at the middle of the sense-node window between the
       dark signal sample and its full-scale fall
   * - IOUT
     - output
     - dark read of 3.69 to 4.37 uA over the corners (the 2 uA pedestal plus
       each pixel's reset and select offsets, ``make signoff``, commit
       d34d020) plus signal, held between 1.4 and 2.6 V by the next stage
     - current sunk from the next stage's input
   * - CLK, RST_N, START
     - input
     - VDDD logic
     - 10 MHz clock, asynchronous reset, frame start
   * - EXPOSE[4:0]
     - input
     - VDDD logic
     - integration time in row slots, 1 to 24; 0 and 25 to 31 the whole frame
   * - STROBE, ROW[3:0]
     - output
     - VDDD logic
     - the next stage samples IOUT on the falling edge of STROBE
   * - VALID
     - output
     - VDDD logic
     - high on a read whose row integrated for the setting in force

Simulating the column
---------------------

The column is the subcircuit ``column`` in ``cells/column.spice``. It
instances the leaf blocks of the other files in ``cells/`` and the kit's
``sg13g2_inv_1``, so include those files and the kit's standard-cell netlist
beside it. Its ports come in this order: VDD, VSS, VDDD, IBIAS, VRST,
VREF, IOUT, PD0 to PD15, the sequencer's VDDD-level lines SELB0 to SELB15 and
RST0 to RST15, then SAMPLE, XFER and SELBD (the idle pixel's select, active
low). Drive the lines from logic cells, as the sequencer's outputs do on a
chip. In the sequencer's reset state every SELB, RST and SAMPLE line is high
and XFER and SELBD are low.

No node inside the column needs an ``.ic`` or ``.nodeset``. Every level
shifter prefers the level that its line takes in the reset state, so a plain
operating point from a flat start lands in that state. The bench
``benches/integrator.sp`` is such a deck and can serve as an example. It ties
each line to its reset level through an ``sg13g2_buf_1``, sinks IBIAS through
an NMOS mirror, feeds VRST and VREF through 1 kohm and 10 kohm, loads IOUT
with a cascoded PMOS on 3.7 V, lights one photodiode at 1 uA and runs ``op``
with ngspice's default options::

    Xcol VDD 0 VDDD IBIAS VRST VREF IOUT
    + PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
    + SELBL0 SELBL1 SELBL2 SELBL3 SELBL4 SELBL5 SELBL6 SELBL7
    + SELBL8 SELBL9 SELBL10 SELBL11 SELBL12 SELBL13 SELBL14 SELBL15
    + RSTL0 RSTL1 RSTL2 RSTL3 RSTL4 RSTL5 RSTL6 RSTL7
    + RSTL8 RSTL9 RSTL10 RSTL11 RSTL12 RSTL13 RSTL14 RSTL15
    + SAMPLEL XFERL SELBDL
    + column

ngspice reaches the point by dynamic gmin stepping at all four corners, with
no transient fallback (rows ``integrator_op`` and ``integrator_state``,
``make signoff``, commit d74a8b9):

.. list-table:: Operating point of the integrator's deck
   :header-rows: 1

   * - Corner
     - Memory gate and COL
     - TAIL
     - SELB0
     - XFER
     - IOUT
     - VDD current
   * - tt
     - 0.976 V
     - 2.260 V
     - 3.300 V
     - 0.0 V
     - 2.253 V
     - 75.1 uA
   * - ss_cold
     - 1.042 V
     - 2.336 V
     - 3.000 V
     - 0.0 V
     - 2.053 V
     - 74.3 uA
   * - ss_hot
     - 1.006 V
     - 2.361 V
     - 3.000 V
     - 0.0 V
     - 2.278 V
     - 74.0 uA
   * - ff_hot
     - 0.904 V
     - 2.183 V
     - 3.600 V
     - 0.0 V
     - 2.489 V
     - 76.0 uA

The VDD current includes the 5 uA of the deck's own IBIAS reference, which it
takes from VDD.

The source nodes of deselected pixels, between each input device and its
select, are held near TAIL by the input device's channel. With all sixteen started at
0.9 V, no read of the whole-column bench at tt moved by more than 2.9 nA,
and with all started at 3.3 V, where their junctions to the pixel's well
conduct while the operating point is solved, the dark read moved by 16.5 nA
(0.15% of full scale) (``make source_nodes``, commit 33dc84e).

Performance
-----------

pixel4, sample_hold and bias are drawn, and the transistor figures simulate
their extracted netlists (capacitance only) with the other blocks from their
schematics. Every figure is from ``make signoff`` on commit d74a8b9, the slice
drawn at a 20 um pitch, which ended in SIGNOFF PASS. The model takes its parameters from block runs of the
same netlists at each corner, and its figures are from ``make signoff`` on
commit d34d020, which also ended in SIGNOFF PASS. Open items are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Transistors
     - Model
     - Specification
   * - Output swing, dark to 100 pA
     - tt; ss_cold; ss_hot; ff_hot
     - 11.36; 11.94; 9.44; 10.49 uA
     - 11.35; 11.92; 9.44; 10.49 uA
     - 6 uA at least
   * - Dark read, the 2 uA pedestal plus each pixel's reset and select offsets
     - tt; ss_cold; ss_hot; ff_hot, whole column (``make signoff``, commit
       d34d020)
     - 4.18; 3.93; 3.69; 4.37 uA
     - 4.18; 3.95; 3.69; 4.37 uA
     -
   * - Output at 50 pA, model against transistors
     - tt; ss_cold; ss_hot; ff_hot
     -
     - 0.07; 0.05; 0.06; -0.005%
     - within 3%
   * - Output at 50 pA, model against the whole-column bench
     - tt; ss_cold; ss_hot; ff_hot
     -
     - -0.05; -0.02; -0.02; -0.07%
     - within 3% (project)
   * - Nonlinearity, endpoint fit, nine points
     - tt
     - 1.79%
     - 1.90%
     - 2% at most
   * - 256-level model sweep against the nine transistor reads
     - tt
     -
     - 0.08% of full scale at worst
     - 3% (0.5% project)
   * - Fixed-pattern sigma at 10 pA
     - tt, 30 samples
     - 50.6 nA
     -
     - 60 nA at most
   * - Fixed-pattern sigma of the dark read
     - tt, 30 samples
     - 40.2 nA
     -
     - 60 nA at most (project)
   * - Read noise at the sense node, estimate from .noise
     - 85 C, tt; ss; ff; next stage's band a first-order pole at the output
       mirror's own pole (2.4 MHz in the noise bench, ``make signoff``, commit
       d34d020)
     - 26.8; 26.8; 27.2 e-
     -
     - 60 e- at most
   * - Dynamic range, reset kTC excluded
     - whole frame, tt; ss_cold; ss_hot; ff_hot; next stage as for the read
       noise, worse with a wider band
     -
     - 62.0; 62.1; 61.8; 61.8 dB
     - 56 dB (stretch)
   * - Dynamic range over the EXPOSE settings
     - tt; ss_cold; ss_hot; ff_hot
     -
     - 92.0; 92.1; 91.9; 91.8 dB
     -
   * - Row settling, both samples
     - ss_cold
     - 0.036%
     -
     - 0.5% at most
   * - Supply current averaged over a row
     - tt
     - 70.6 uA
     -
     - 120 uA at most
   * - Sample-and-hold phase margin, dark pixel
     - four corners
     - 88.8 to 88.9 deg
     -
     - 60 deg at least
   * - Image lag, pixel given a full-scale charge before its shortest reset
     - four corners
     - 0.007 to 0.040%
     -
     - 0.5% at most (project)
   * - Least read from 300 pA to 1 uA less the 100 pA read, beside a dark row
     - tt; ss_cold; ss_hot; ff_hot
     - 10.37; 10.55; 8.78; 9.24 uA
     - 2.02; 2.13; 1.67; 1.85 uA (12 lights a decade from 100 pA)
     - 0 at least (project)
   * - Largest IOUT, any light up to 1 uA, next stage on 3.7 V
     - tt; ss_cold; ss_hot; ff_hot
     - 26.3; 27.0; 22.6; 24.9 uA
     -
     -
   * - Model at 1 nA; 10 nA; 1 uA beside a dark row, against the transistors
     - worst corner (ss_cold)
     -
     - 0.43; 0.45; 0.48% of full scale
     - 3% (project)
   * - Dark read spread over EXPOSE 25, 24, 10 and 1
     - tt; ss_cold; ss_hot; ff_hot; each shutter release alone, as in the
       exposure bench
     - 3.2; 3.7; 3.2; 0.4 nA
     -
     - 20 nA at most (project)
   * - Read at EXPOSE 2 lit to the whole frame's 100 pA charge, against the whole-frame read
     - tt; ss_cold; ss_hot; ff_hot
     - 0.80; 0.83; 1.09; 0.91%
     - 0.01; 0.07; 0.04; 0.06% against the transistors
     - 2% (project; 3% for the model)
   * - Move of a dark column's read when the other 63 columns on its bias
       generator read full scale in the same row
     - tt; ss_cold; ff_hot
     - 12.5; 11.9; 13.9 nA
     -
     - 20 nA at most (project)
   * - Sense-node capacitance
     - tt
     - 11.1 fF (noise bench)
     - 11.74 fF (fitted)
     -

A next stage with a wider band samples more of the output's live noise, so the
read noise and the dynamic range are then worse than given.

The dark read spread holds for a shutter release that is alone, as in the
``exposure`` bench, which drives rows 0 and 1. With every row driven by the
sequencer at EXPOSE 1 to 24, a shutter release coincides with the release of
the row read one slot earlier, and a dark pixel's read moves by more than
20 nA at tt, failing this row. That was seen in a whole-column run outside
the project's benches, and no bench of the project reproduces it yet.

The specification sets the nonlinearity at tt. The transistors' 1.79% is the
``linearity`` bench's, whose lines come from PWL sources behind 6 kohm. The
model bench's transistor reads drive the rows through the column's own level
shifters, whose faster reset edge leaves each dark sample lower, and there the
nine points give 2.01% at tt, which ``signoff/pending`` lists. The bright
reads come from the ``bright`` bench, where the next stage sits on 3.7 V and
IOUT stays at or above 1.42 V. The model bench's own transistor reads put the
next stage on VDD, as its block runs do. The reset
held through the reset sample changed several figures. The design notes
compare each one before and after it (section Bright scenes, Cost of the held
reset).

Reset kTC noise
---------------

The reset sample holds VRST through the closed reset switch, so a read
carries the kTC noise of one reset: the release at clock 12 that starts its
integration. It is not cancelled and is not part of the read noise above.
Computed as sqrt(kTC)/q from the fitted sense-node capacitance (11.71 to
11.77 fF), it is 43.5 e- rms at tt and 27 C, 39.9 e- at ss_cold and -20 C,
and 47.5 to 47.6 e- at 85 C (``model`` bench, ``make signoff`` on commit
d74a8b9). Add it to the read noise in quadrature for a single read. Before
the reset was held, a read carried two independent resets, 59 e- at 27 C.

Column model
------------

``model/column_model.sv`` is a real-number SystemVerilog model of the column
for long records, such as full linearity sweeps and noise statistics. It has
the sequencer's outputs as inputs and gives IOUT as a real number at each fall
of STROBE. You set a pixel's photocurrent with the task ``set_light(row,
amps)``, and you give the parameter file with ``+model_params=FILE``.
``+noise`` adds the noise terms and ``+ktc`` the reset kTC. The model reads as
its equations:

* Sense node: ``C(v) dv/dt = -(Iph + Idark + Ileak) + Ifloor`` with ``C(v) =
  c0 + c1 (v - vq)``, and ``Idark = 1 fA x 2^((T - 25 C)/8 C)``. Below 0 V the
  reset device carries ``Ifloor``, a diode behind a series resistance (``-v =
  s ln(1 + Ifloor/Is) + Rs Ifloor``), so a bright pixel settles at its floor.
  While RST is high the node sits at VRST less the light's drop across the
  closed switch, and it steps by ``dv_reset`` when RST falls. A selected row
  shows its node moved by ``dv_select(v)``, a polynomial of order 4 in the
  deselected node, because TAIL follows the node while the row conducts.
* Column sources: the pair, load, reference and J source ``Isrc(v, Vcol)``
  into COL, a polynomial of order 11 in ``v - VREF`` and 4 in COL, fitted from
  -0.8 to 1.2 V so that it covers the floor.
* Memory: it sinks ``Imem(Vg, Vcol)``, a polynomial of order 7 in its gate and
  4 in COL. When SAMPLE falls, the gate is where the memory, as a diode, sinks
  what the column sources for the sense node one sampling lag earlier. The lag
  costs gain at short exposures.
* Transfer: at the fall of STROBE the output mirror's diode takes ``Isrc(v,
  Vcol) - Imem(Vg, Vcol) - (e0 + e1 Isampled)`` plus the pedestal, and COL and
  IOUT follow the mirror's fitted curves of that current (order 5).
* Noise: sampled, live and dark-shot terms in electrons at the sense node,
  from the read-noise bench. With ``+ktc`` every release of RST starts a new
  kTC sample, and the model counts the independent resets that each read holds.

Every fitted curve is clipped to the range that its block run covered. An
input beyond that range by more than 20 mV (2% of the range for the output
mirror's current), or a solve that does not converge, stops the run with
``$fatal`` and names the state. The model follows the held reset and the
shutter resets through the sequencer's RST lines, so it reads every EXPOSE
setting as the RTL does.

The bench ``model`` fits every parameter at each corner from block runs of the
corner's netlists and checks the model against transistor reads. The
sense-node and select-step runs and the transistor reads drive rows 0 and 1
through the column's own level shifters, so the reset feedthrough and the
select step are those of the column's gate lines. The whole-column bench fits
the model again at each corner and compares it with its own reads. You can
refit the typical parameters with ``make model-params``.

.. list-table:: Parameters from the block runs (make signoff, commit d34d020)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Sense-node capacitance
     - 11.74 fF
     - 11.71 fF
     - 11.71 fF
     - 11.77 fF
   * - Select step of a dark pixel
     - -32.7 mV
     - -29.9 mV
     - -32.2 mV
     - -35.8 mV
   * - Reset feedthrough
     - -47.3 mV
     - -39.5 mV
     - -40.1 mV
     - -55.1 mV
   * - Pixel leakage beyond the photodiode
     - 0.11 fA
     - -0.03 fA
     - 1.92 fA
     - 1.65 fA
   * - Sense-node floor at 1 uA
     - -0.534 V
     - -0.617 V
     - -0.586 V
     - -0.459 V
   * - Reset switch
     - 8.3 kohm
     - 9.1 kohm
     - 13.1 kohm
     - 8.1 kohm
   * - Sampling lag
     - 30.5 ns
     - 32.2 ns
     - 38.2 ns
     - 29.5 ns
   * - Held-current gain error after the transfer edge
     - -0.13%
     - -0.10%
     - -0.08%
     - -0.11%
   * - Pedestal
     - 2.00 uA
     - 1.99 uA
     - 1.99 uA
     - 2.01 uA
   * - Output mirror ratio
     - 0.998
     - 0.996
     - 0.997
     - 0.998

When XFER closes, COL falls by about 0.2 V to the output mirror's voltage.
XFER reaches its switch through about 8 ns of RC, so the sampling switch is
off by then. Without that delay the held gate followed part of the fall, and
the memory kept 6.2% less than it sampled at ff_hot. The model carries what is
left as a gain and an offset of the held current.

Sequencer
---------

The sequencer is synthesisable SystemVerilog (``rtl/sequencer.sv``). The same
RTL runs inside ngspice by d_cosim in the whole-column bench and goes through
the stock OpenROAD flow of ihp-sg13g2.

.. list-table:: Logic checks (make signoff, commit 3364436)
   :header-rows: 1

   * - Check
     - Result
   * - Self-checking bench around the model: every output at every clock of
       two frames at EXPOSE 25 with a second START, two frames at each EXPOSE
       code from 0 to 31, nine frames with EXPOSE changed in mid-frame, START
       in a shutter reset and RST_N in another; every release at clock 12
       with its row deselected; VALID against each read's integration time;
       reads rising with light
     - 0 failures over 39,973 clocks, 2,108 releases and 740 valid
       integration times
   * - The same bench with the shutter reset decoded one slot late (a planted
       fault applied to a copy)
     - caught: it fails at the first shutter of EXPOSE 1
   * - Unknown outputs after reset in Icarus
     - 0
   * - Routing and antenna violations after the stock flow
     - 0
   * - Worst slack with a 5% derate, slow corner
     - 0.375 ns (hold), 68.7 ns setup
   * - Worst slack with a 5% derate, fast corner
     - 0.128 ns (hold), 69.3 ns setup

The flow uses the platform's default square floorplan (151 um a side) with
the power ring, so the block must be reshaped before it is placed beside a
10 um column.

Layout
------

Every block of the column core is drawn. Each is one KLayout script in
``layout/``, built by ``make gds`` from the kit's PCells. The pictures are made
by ``scripts/layout_png.py`` from the built GDS, and ``make slice`` stacks the
slice's cells as they sit on the chip (``layout/slice.py``) and draws its
picture.

The column is delivered as a slice and a periphery. The slice is 20 um wide,
twice the pixel pitch, and alternate columns are read at opposite ends of the
array, so a slice lies under its own column of pixels and its neighbour's.
Below the pixels it carries the column amplifier with the column's own tail
units, J and its cascode, the sample-and-hold, and the output mirror with the
column's own pedestal, 336.6 um from the pixels to IOUT (6,732 um2). Lines
shared by every column (VDD, VSS, VREF, the gate lines VBP, VJ, VJC, VCP, VCN
and VCNO, and SAMPLE, SAMPLEB and XFER) cross each cell as straight Metal3 or
Metal4 straps from edge to edge, so abutted slices join them. TAIL, COLD, COL
and IOUT run down the slice on Metal2. Each MIM lies over its own cell's
devices. The bias generator is drawn once for the periphery, with the IBIAS
diode, the filters, the cascode biases and VMID.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
   * - pixel4
     - 10 x 40 um, four pixels at a 10 um pitch
     - TAIL, COLD, VRST and VSS run the full height on Metal2, so four cells
       stacked make the column
   * - column_amp
     - 20 x 109 um
     - tail and J units each in one row with a dummy at both ends; M_ref and
       its select dummy drawn as the pixel's input and select; the 2.8 pF MIM
       of the tail's gate line covers the cell
   * - sample_hold
     - 20 x 115.4 um
     - the dummy shares the switch's memory-gate diffusion; the 3 pF MIM is
       one 18 x 111 um plate over the devices
   * - output_mirror
     - 20 x 112.2 um
     - M_o and its copy stacked D A B B A D in turned 12/12 um fingers, with
       a common centroid; the 2.2 pF MIM of J's gate line over the stack
   * - bias (periphery)
     - 112.1 x 58.1 um
     - the tail and J reference diodes between dummies; the filter resistors
       lie on an NWell at VDD
   * - slice with four pixel4
     - 20 x 496.6 um
     - the cells above, stacked under the pixels

.. image:: layout_slice.png
.. image:: layout_column_amp.png
.. image:: layout_sample_hold.png
.. image:: layout_output_mirror.png
.. image:: layout_pixel4.png
.. image:: layout_bias.png

Each cell is checked for DRC and LVS on its own, and its layout rules by the
project's script. The abutment of two slices, the whole column as one layout
and the periphery's drivers are not drawn yet.

Changes from the 0.35 um design
-------------------------------

The reference architecture is the differential accumulation circuit of
Chmielewski, "Analysis and design of an image sensor in 0.35 um CMOS for data
compression at the focal plane of digital cameras", M.Sc. dissertation,
COPPE/UFRJ, 2009, section 5.2.3, with device figures from its Table 5.1. The
table compares it with navpix at tt, with the figures of ``make signoff``
on commit 041ea3b.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 0.35 um reference
     - navpix
   * - Supply
     - 3.3 V
     - 3.0 to 3.6 V
   * - Thresholds
     - 0.50 V (NMOS), -0.65 V (PMOS)
     - about 0.7 V, up to 0.96 V with body effect at ss and -20 C (HV devices)
   * - Input device
     - NMOS
     - PMOS in a pair with a column reference
   * - Reset level
     - 1.2 V
     - 1.10 V
   * - Sense-node capacitance
     - 13 fF (6.9 fF photodiode, 6.1 fF gate)
     - 11.7 fF (10 fF photodiode, 1.7 fF of pixel and wiring)
   * - Conversion gain
     - 12.3 uV/e-
     - 13.6 uV/e-
   * - Sense-node swing at full scale
     - 0.6 V
     - 0.42 V (100 pA for 49.6 us)
   * - Output swing
     - 11 uA
     - 11.4 uA on a 2 uA pedestal
   * - Reset kTC of a read
     - 46 e- at 300 K
     - 43.5 e- at 27 C, 47.5 e- at 85 C (one reset)
   * - Dynamic range
     - 64 dB, estimated
     - 62.0 dB on the model at the whole frame, reset kTC excluded; 92.0 dB
       over the EXPOSE settings (``make signoff``, commit d34d020); both worse
       with a next stage of wider band than the output mirror's pole

Supply
   navpix must work down to 3.0 V at ss and -20 C. The tail and J are simple
   and cascoded PMOS sources, and the pixel's well sits on TAIL. The
   whole-column bench leaves at least 0.66 V across the tail at ss_cold and
   0.64 V at ss_hot during a 100 pA read (``make signoff``, commit d74a8b9).

Threshold
   The HV devices' thresholds and body effect leave no room for an NMOS pair
   above an NMOS reset level at 3.0 V, slow and cold, so the input device is a
   PMOS and the reset level is 1.10 V. Its threshold cancels in the
   difference of the two samples.

Junction capacitance and swing
   The photodiode is a 10 fF bench model, and the small input device, the
   reset switch and the wiring add about 1.7 fF, so the sense node is smaller
   than the reference design's and the conversion gain higher. A 100 pA frame
   then swings the node by 0.42 V,
   which stays inside the pair's input window at 3.0 V, slow and cold.

Plots
-----

The plots are made by ``scripts/plot_datasheet.py`` from the run folders of
a whole sign-off run (``make signoff`` or ``.ci/run``), and each names its run.

.. image:: figures/transfer.png
.. image:: figures/transfer_bright.png
.. image:: figures/nonlinearity.png
.. image:: figures/noise.png
.. image:: figures/fpn.png
.. image:: figures/loop_gain.png
