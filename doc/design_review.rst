Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below was worked through by hand
against the plan, and the fix now stands in the design. The last column names
the bench or row that covers it, or says plainly why it is still open.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - COL floats between the end of SAMPLE and the start of XFER. At 100 pA the
       reset leaves 10 uA on COL, which reaches a rail in about 100 ns, gives up
       to 2.3% of full scale of image lag and puts the 50 pA read 5% off.
     - breaks linearity, model agreement
     - SAMPLE is high in clocks 0 to 7 and XFER from clock 8, on the same edge,
       RST is high in clock 9 only, and SAMPLE stays closed in idle slots.
     - ``image_lag`` row on the ``lag`` bench (a pixel reset after a
       full-scale frame against its dark neighbour in the same frame), 0.015 to
       0.079% of full scale; ``linearity`` row; ``model_50pa`` row, where the
       model reads within 0.05% of the transistors at 50 pA at all four
       corners (make signoff, commit 4817ed3).
   * - 2
     - STROBE falls on the edge on which XFER opens, so a next stage with any
       aperture delay loses the signal at ff_hot.
     - breaks the next stage
     - STROBE is high in clocks 17 and 18; XFER, SELB and ROW change at the end
       of clock 19, which leaves 100 ns of hold.
     - ``column`` bench prints ``hold_error_pct``, IOUT 50 ns after STROBE falls
       against the strobed value.
   * - 3
     - A short input device against a long reference balances 50 mV away from
       VREF, and reset feedthrough moves the window as much again, which takes
       the endpoint nonlinearity to 1.8 to 2.5%.
     - breaks linearity
     - M_ref is the pixel's input unit behind a select dummy and a PMOS cascode;
       VREF sits at the middle of the window after feedthrough.
     - ``linearity`` row; the bench prints ``balance_offset_mv`` and the window
       (``window_dark_v``, ``window_full_v``, ``window_mid_v``).
   * - 4
     - Tail headroom at ss_cold is about 0.28 V with the body effect and the
       select drop.
     - costs margin
     - VRST 1.10 V and VREF 0.85 V. The pixel's well is tied to TAIL, which
       also removes most of the body effect.
     - ``column`` bench prints ``tail_min_v`` at every corner: 0.56 V at
       ss_cold and 0.52 V at ss_hot, the least.
   * - 5
     - Putting most of the capacitance at COL does not help the phase margin,
       which is symmetric in the two capacitors, and a 100 fF hold capacitor
       alone gives 84 e- of kT/C at 85 C.
     - breaks read noise
     - Hold capacitor on the memory gate, memory at 0.3 V or more of overdrive,
       gm R_switch well under 1.
     - ``read_noise`` row with ``hold_ktc_e`` printed; ``stability`` row.
   * - 6
     - The noise budget leaves out J and the shared bias line, which give 38 to
       67 e- for a short sampling time constant.
     - breaks read noise
     - J from its own long PMOS at 0.8 V overdrive with a cascode, bias lines
       filtered to 100 kHz, and a 3 pF hold capacitor for a sampling time
       constant near 25 ns.
     - ``noise`` bench prints each block's share at 85 C.
   * - 7
     - The output mirror's own offset acts on pedestal plus signal and reaches
       81 nA with small devices.
     - breaks FPN
     - M_o and its copy 288 um2 each; the pedestal from an 80 um2 device at
       0.8 V overdrive, one mirror stage from the IBIAS diode.
     - ``fpn`` row; ``fpn_dark`` row prints the sigma of the dark read, and the
       ``fpn`` bench prints ``pedestal_ua``.
   * - 8
     - COL steps between the two phases, 0.7 to 0.9% of the swing on 2 Mohm,
       and J was left out of that resistance.
     - costs margin
     - The step is gain error. J is cascoded, and the loop gain at low frequency
       (memory transconductance times the resistance at COL) is printed.
     - ``linearity`` row; ``stability`` bench (loop gain in its data file).
   * - 9
     - A read needs a reset one frame before, so dark, 50 pA and 100 pA need
       three frames, and a 10 MHz clock made in SPICE adds 2,200 breakpoints a
       frame.
     - breaks the bench plan and CI time
     - Every RST high until START, frame 0 discarded, the clock made inside the
       Verilog module, and the other benches read one or two rows from sources
       that follow the timing table.
     - ``column`` bench; run times in the README.
   * - 10
     - The level shifter's hardest point, ss, -20 C, VDD 3.6 V with VDDD
       1.08 V, pairs no corner.
     - can break function
     - Pull-down 3.5:1 at that point.
     - ``shifter_crossing`` row.
   * - 11
     - The S/H phase margin is worst at ss_cold with a dark pixel.
     - breaks stability
     - Sized at that point, with a dark pixel.
     - ``stability`` row, dark pixel, every corner.
   * - 12
     - An overexposed pixel gives 27 uA at IOUT, and no single next-stage model
       holds IOUT inside 1.4 to 2.6 V at every corner.
     - leaves a limit unverified
     - The testbenches set the next stage's supply for each end of the window.
     - ``linearity`` bench holds IOUT near 1.4 V at full scale
       (``iout_full_v``); ``overexposed`` row. The ``column`` bench's next
       stage on 3.7 V holds IOUT between 1.70 and 2.48 V at every corner and
       prints it at each read.
   * - 13
     - At VDD 3.6 V the level shifters put 3.6 V across their devices.
     - reliability
     - Stacked shifter with NMOS cascodes on VMID and PMOS cascodes on VDDD.
     - ``shifter_stress`` row for the shifter. Over every device of the whole
       column at ff_hot, ``make column_stress`` finds 3.14 V at most across
       gate and channel (page Column device stress).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The level shifter had no bench of its own, so a shifter that cannot flip
       at VDD 3.6 V with VDDD 1.08 V, or an overstressed one, would pass every
       row.
     - can break function
     - Level shifter bench with two rows of the project's own.
     - ``shifter_crossing`` and ``shifter_stress`` rows.
   * - 2
     - START could be read as a trigger for each frame. A second pulse would
       then restart a frame and change the integration time.
     - breaks exposure
     - One START after reset begins continuous frames, later pulses are
       ignored, and only RST_N stops them.
     - ``sequencer_start`` row (a second START in mid-frame), and the
       ``sequencer_bench`` row, whose bench also sends a second START and
       checks that it changes nothing.

Review of the first cut
-----------------------

The landed first cut was reviewed with operating points recomputed at the
four corners, the column bench's step statistics measured, and its failing
runs reproduced. Figures in the last column are extracted, from ``signoff
sim`` on commit 5934d01, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The 34 level shifters took about 90% of every whole-column run, and one
       run took 32 minutes at tt. CI took 73 minutes on 8 cores and would not
       fit two cores.
     - breaks CI on two cores
     - A 12-device shifter with every node driven. The column bench reads
       dark, 50 pA and 100 pA on rows 0 to 2 in frame 1 and stops at 56.6 us.
       XSPICE inverters replace the kit cells between the sequencer and the
       shifters there. Block benches drive the core from VDD-level sources
       with the shifter's edge and output resistance.
     - README, Run time: 5.9 to 7.3 minutes a corner on schematic blocks,
       36.8 core-minutes for every bench of the column.
   * - 15
     - With its input high, the shifter left several nodes to leakage, and
       the operating point of the whole column failed at ss_cold.
     - blocks every ss_cold row
     - Every shifter node is driven in both states. The column bench holds the
       shifter nodes at their reset-state levels with ``.ic`` for the
       operating point. The core benches start COL near its level, and the
       filter resistors lie on an NWell at VDD, which the operating point at
       ss_hot needed.
     - No bench falls back to the transient operating point at any corner
       (each run's log read for it); ``settling`` row 0.073% at ss_cold.
   * - 16
     - At the operating point every d_cosim output was low, so all sixteen
       pixels were selected, none was in reset, and the memory gate and COL
       had no DC path.
     - voids the start of every column run
     - The wrapper sends SELB, RST and SAMPLE inverted, and inverters restore
       them, so the operating point is the reset state.
     - ``column`` bench prints ``gate_t0_v`` and ``col_t0_v``, equal at 0.999
       to 1.115 V over the corners because SAMPLE is closed.
   * - 17
     - 'timestep too small' stopped runs at random slot edges, and KLU gave a
       wrong first read.
     - voids corner rows
     - The causes of 14 and 15, the kit cells' ramp ends, and steps held to the
       wrapper's 10 ns time unit so a rejected step cannot reverse the Icarus
       bridge. Gear, reltol 1e-4, abstol 1e-12, chgtol 1e-16. No KLU.
     - Every run of every bench finishes at every corner, and all 30 fpn
       samples; the column reads lie within 0.003% of full scale of a
       reltol 1e-5 run (schematic, commit 186109f).
   * - 18
     - The noise bench held the memory gate through 1e15 ohm, which leakage
       overcame, so the hold phase carried 26 uA and the read noise was
       overstated.
     - a reported figure is untrue
     - The gate is held through 10 Mohm (through 1 Gohm the drawn gate found
       more than one operating point at ss and 85 C), and the post script fails unless the
       hold-phase IOUT is 1.5 to 3 uA. Noise is grouped by instance path, so
       drawn blocks are counted too.
     - ``read_noise`` row, 29.4 to 29.8 e-, hold-phase IOUT 2.08 to 2.13 uA,
       each block's share printed.
   * - 19
     - The light stepped inside row 0's reset pulse, so each reset sample
       integrated the next frame's light, and reltol 1e-3 let the floating
       memory gate carry 1 mV.
     - reported figures untrue
     - Each read row has constant light. Image lag has its own short bench,
       which compares a pixel reset after a full-scale flash with its dark
       neighbour in the same frame and with itself unflashed. reltol 1e-4.
     - ``image_lag`` row, 0.015 to 0.079%; column reads within 0.003% of a
       reltol 1e-5 run.
   * - 20
     - The pedestal's mismatch, which double sampling leaves, was the largest
       FPN term and outside the budget.
     - risk to fpn
     - IBIAS runs through J's own long PMOS diode and the 80 um2 pedestal is
       one stage from it. M_o and its copy are 288 um2. The bench's IBIAS sink
       has no mismatch, because one sink serves every column.
     - ``fpn`` 18.6 nA and ``fpn_dark`` 13.3 nA over all 30 samples; the
       ``fpn`` bench prints ``pedestal_ua`` (12.5 nA sigma on the schematic,
       commit 10f043c).
   * - 21
     - M_ref's cascode left saturation in the reset sample at ff_hot, because
       COL followed the M_o diode up to 1.17 V.
     - bends the transfer at ff_hot
     - M_o is 24/12 um, which lowers COL to 0.87 V at ff_hot, and VCP rises to
       0.52 V at tt.
     - ``linearity`` bench prints ``xmrc_margin_v``, 0.20 V at tt (0.10 V at
       ff_hot on the schematic, commit faf06b7); ``column`` bench prints
       ``cascode_ref_min_v``, 0.31 V at ff_hot.
   * - 22
     - The column bench's next stage held IOUT at 3.44 V in the dark, above
       its window.
     - a reported figure is untrue
     - The next stage runs from its own 3.7 V supply.
     - ``column`` bench prints IOUT at each read, 1.70 to 2.48 V.
   * - 28
     - A deselected dark pixel's sense node drooped 3 to 14 mV over a frame,
       and 240 fA appeared to leave it, while the nodes behind the off select
       rest on leakage.
     - risk to dark level and hot-corner reads
     - Runs in ``tests/leakage`` show the droop is displacement current from
       those nodes, which returns when the pixel is selected, and that the
       reads do not depend on them. The pixel's own leakage, about 2 fA at
       85 C, is added to the dark current before the shot-noise term.
     - ``noise`` bench prints ``pixel_leak_fa``; ``function`` row at ss_hot
       and ff_hot.

Review of the plan for the corners, layout, model and logic
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 52 44

   * - No.
     - Failing case
     - Fix and status
   * - 23
     - With pixel4, sample_hold and bias drawn, linearity, fpn and read noise,
       which are set on schematic transistors, run extracted too.
     - Accepted as the stricter case. The README gives each figure extracted
       with the schematic one beside it.
   * - 24
     - The model fits its parameters from the netlist that a circuit fault
       patches, so the model moves with the transistors.
     - The model bench also prints the model's own swing, held by the
       ``model_swing`` row at every corner, and the planted fault of an output
       copy at half width is caught there (3.8 uA at ss_hot).
   * - 25
     - The timing table left COL open between SAMPLE low and XFER high.
     - SAMPLE falls and XFER rises on the same edge, at the start of clock 8,
       in the RTL, the core benches' drive and the table;
       ``sequencer_start`` row.
   * - 26
     - A CI budget without fault reruns, DRC, LVS and extraction cannot hold.
     - The README records every bench's core-minutes and the whole run from
       CI, which runs all four configurations.
   * - 27
     - A model sweep row at 3% of full scale lets a straight-line model pass.
     - The ``model_nonlinearity`` row holds the model's endpoint nonlinearity
       within 0.3 points of the transistors' at tt (0.005 points), and
       ``model_sweep_tight`` holds the sweep within 0.5% of full scale (0.24%),
       both on commit 4817ed3.

Review of the finished column
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 52 44

   * - No.
     - Failing case
     - Fix and status
   * - 29
     - A pixel lit far above full scale reads dark. At tt on schematic
       transistors, beside a dark row at 2.11 uA, the old timing read 11.6 uA
       at 100 pA, 19.5 uA at 1 nA, 6.5 uA at 10 nA and 2.11 uA from 30 nA up,
       because the reset sample integrated 0.9 us of light after the reset
       pulse (``bright`` bench on commit 8169205, kept in the design notes).
     - The reset is held from clock 9 of the read slot to clock 12 of the
       next, so the reset sample sees VRST through the reset switch. Every
       read from 300 pA to 1 uA is now 8.8 to 10.6 uA above the 100 pA read
       at the four corners; ``bright`` row (``make signoff``, commit
       3364436).
   * - 30
     - The model gave NaN from about 350 pA, with no sense-node floor and fits
       used outside their range.
     - See the model's section of the design notes and the model rows
       ``model_1na``, ``model_10na``, ``model_1ua`` and ``model_expose2``.
   * - 31
     - The column does not reach its operating point in an integrator's plain
       deck.
     - Each level shifter's latch prefers the level of the reset state, and
       the XFER and idle-pixel shifters are driven inverted, so every shifter
       rests in its preferred state. The bench ``integrator`` drives the
       column from kit buffers in the reset state and solves a plain
       operating point: rows ``integrator_op`` and ``integrator_state``, met
       by gmin stepping at the four corners with no transient fallback
       (``make signoff``, commit d74a8b9). No bench sets a node inside the
       column. ``make source_nodes`` moved a read by at most 2.9 nA with the
       deselected pixels' source nodes started at 0.9 V (commit 33dc84e).
   * - 32
     - The column cannot tile at the pixel pitch.
     - In part. column_amp, sample_hold and output_mirror are drawn 20 um
       wide, twice the pitch, with each column's tail units, J and pedestal,
       and the bias is the periphery's shared generator; each cell passes DRC
       and LVS (``make signoff``, commit d74a8b9). The whole column as one
       layout, two abutted slices
       and the periphery's drivers stay in ``signoff/pending``.
   * - 33
     - The light between the reset pulse and STROBE took 1.8% (tt) to 3.5%
       (ff_hot) of full scale off a 100 pA read.
     - Removed with finding 29: the reset sample sees no light. The
       before-and-after table is in the design notes.
   * - 34
     - A reset released while its row is deselected leaves the sense node 30
       to 36 mV higher than one released while selected, and the shift
       depends on the column's state at the release.
     - Every reset, held or shutter, is released at clock 12 with its row
       deselected, while the row read in that slot is held at VRST or, in idle
       slots and in the reset state, the idle pixel at VRST is selected. The
       pixel's select now sits on the drain side, so a deselected input keeps
       a channel tied to TAIL instead of a floating source, and a TAIL plate
       shields each sense node from the next row's SELB. ``reset_release``
       row: 0.5 to 6.1 nA at the four corners, the dark current taken out
       (``make signoff``, commit 3364436).
   * - 35
     - Shared gate lines couple columns in an array.
     - In part. Each slice decouples the tail's gate line with 2.8 pF and
       J's with 2.2 pF. The bench ``crosstalk`` loads one generator with 64
       columns, one dark beside 63 reading full scale, and its row holds the
       dark read's move to 11.9 to 13.9 nA (``make signoff``, commit d74a8b9).
       The start-up and the rails of
       the LEF follow with the periphery.
   * - 36
     - The filtered lines settle slowly after power-up in a large array.
     - Open: the periphery's start-up; ``signoff/pending``.
   * - 37
     - At 10 um pitch the devices stand about 250 um tall.
     - At twice the pitch the slice stands 336.6 um from the pixels to IOUT
       (column_amp 109, sample_hold 115.4, output_mirror 112.2 um), with each
       MIM over its own cell's devices; see the datasheet's layout section.
   * - 38
     - At VDD 3.6 V a 1 uA pixel put 3.33 V from gate to drain on its select
       device in idle slots, where COLD fell to about 0.27 V.
     - The idle pixel keeps COLD at its read level in idle slots and in the
       reset state. The column bench now carries a 1 uA pixel (row 3), and
       ``make column_stress`` reports the largest voltage on each device: no
       device above 3.3 V across gate and channel at ff_hot, VDD 3.6 V, once
       the XFER delay's capacitor went from VSS to VDDD.
   * - 39
     - A read carried the kTC of two independent resets, 59 e- at 27 C, while
       42 e- was reported.
     - With the reset held through the reset sample a read carries the kTC of
       one reset, the release before the integration. The datasheet gives it
       from the sense-node capacitance and that count.
   * - 40
     - The model took its reset feedthrough from PWL lines behind 6 kohm and
       read 5.1% below the whole column at 50 pA at ff_hot.
     - Its block runs and reads drive rows through the column's shifters;
       ``model_column_50pa`` row.
