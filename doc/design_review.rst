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
     - ``column`` bench prints ``lag_pct`` (a dark read after a 100 pA frame),
       which is still 1.3% at typical and is open; ``linearity`` row. The model
       row is open until the model exists.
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
     - ``column`` bench prints ``tail_min_v`` at every corner (0.69 V at
       typical). The ss_cold run does not yet reach its reads, so that corner
       is open.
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
       (``iout_full_v``); ``overexposed`` row. The column bench's next stage
       puts IOUT at 3.4 V in the dark, above the window, so the top end is
       open.
   * - 13
     - At VDD 3.6 V the level shifters put 3.6 V across their devices.
     - reliability
     - Stacked shifter with NMOS cascodes on VMID and PMOS cascodes on VDDD.
     - ``shifter_stress`` row for the shifter. The same check over every
       device of the whole column at ff_hot is open (listed in
       signoff/pending).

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
     - ``sequencer_start`` row (a second START in mid-frame). The sequencer's
       self-checking bench is open.
