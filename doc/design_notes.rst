Design notes
============

Each note records a failure met while the first cut was built, its cause and
the fix. Figures are from schematic runs at the corner named.

Column amplifier and bias
-------------------------

M_ref's cascode bias followed the NMOS threshold
   The cascode gate VCP first came from a wide NMOS diode. At ss_cold it rose
   to 0.65 V, which put M_ref's drain at 1.59 V against a saturation edge of
   1.58 V. VCP must stay within about 0.1 V of 0.5 V at every corner, because
   COL has to stay under VCP plus the PMOS threshold at ff_hot and M_ref has to
   stay saturated at ss_cold. VCP is now 5 uA from the tail's reference line
   into an rppd of about 100 kohm, which holds it between 0.48 and 0.58 V.

Tail kicks reached J through its reference
   J's reference current was first mirrored from the filtered tail gate line.
   When the pixel reset moved TAIL by 0.2 V, the tail devices' gate-drain
   capacitance kicked that line by about 1 mV, which recovered with the
   filter's 1.6 us time constant and moved J by 60 nA between the two samples
   (0.9% of full scale of settling error at typical). J's reference then came
   from the unfiltered reference diode, and the settling error fell to 0.08%.
   IBIAS now runs through J's own diode, and the tail is copied from it (see
   the pedestal note), so the tail's line cannot reach J at all.

Pedestal mismatch
   Double sampling does not remove the pedestal, so every mirror between IBIAS
   and PED, and the output mirror's offset on the pedestal, is fixed-pattern
   noise. In the first cut the pedestal passed three mirrors (the tail's PMOS
   diode, an NMOS pair of 8 um2 each at a gm/I of 4.3/V, and J's diode), and
   the fpn bench's pedestal printed a sigma of 42 nA at tt. Part of it was the
   bench's own IBIAS sink, whose mismatched pair moved every current of a
   sample. On a chip one sink serves every column, so the fixture's sink now
   has no mismatch, which alone brought the pedestal to 33 nA.

   IBIAS now flows through a long 32 um2 PMOS diode at 0.8 V of overdrive,
   which is J's low-noise reference, and the pedestal is a single 80 um2 copy
   of it on J's filtered line. The tail takes its 5 uA from the same diode
   through an NMOS mirror, where a mismatch only moves the gain. M_o and its
   copy went from 70 to 288 um2. In a 100-sample operating-point run at tt
   the pedestal device alone has a sigma of 5.0 nA and the pedestal at IOUT
   12.7 nA, so the output mirror's offset (about 12 nA) is now the larger
   share. The FPN budget allows 20 nA for the pedestal chain and 15 nA for the
   output mirror's offset.

   .. list-table::
      :header-rows: 1

      * - Run at tt, 30 samples
        - ``read10_ua``
        - ``dark_ua``
        - ``pedestal_ua``
      * - first cut
        - 49.7 nA
        - 42.9 nA
        - 42.1 nA
      * - sink without mismatch
        - 37.1 nA
        - 33.0 nA
        - 32.9 nA
      * - pedestal from the IBIAS diode
        - 22.8 nA
        - 17.8 nA
        - 17.5 nA
      * - output mirror at 288 um2
        - 18.3 nA
        - 14.1 nA
        - 12.5 nA

M_ref's cascode out of saturation in the reset sample
   During the reset sample COL sits on the M_o diode. With M_o at W/L 0.8 COL
   reached 1.07 V at 100 pA at ff_hot, and XMrc had 0.10 V across it against
   a VSD,sat of 0.23 V, which bent the top of the transfer. M_o is now W/L 2,
   which holds COL to 0.87 V there, and VCP went up by about 0.05 V to 0.52 V
   at tt. The linearity bench prints the least margins over the samples of
   every read up to 100 pA: XMrc keeps 0.10 V above VSD,sat at ff_hot and M_ref's
   drain stays 0.12 V below VREF plus its threshold at ss_hot (0.13 V at
   ss_cold). Note that at ss_cold both leave saturation by up to 0.24 V just
   after the row change, while COL moves to the new row's level. The bench
   does not count that moment, since no sample is taken then.

Sampled noise with 1 pF of hold capacitance
   With 1 pF on the memory gate the sampling loop settled with a time constant
   of 8.5 ns, and the sampled noise alone was 42 e- at 85 C. The memory's
   overdrive cannot rise without lifting COL out of the cascode's range, so the
   hold capacitor went to 3 pF. The time constant is now about 23 ns and the
   sampled noise 26 e-.

Level shifters
--------------

PMOS cascodes on VMID
   With the PMOS cascode gates on VMID a latch node could not fall below
   VMID plus the PMOS threshold, so the latch stuck half-flipped at typical and
   drew 70 uA. The PMOS cascodes are gated from VDDD, which is never lower than
   VDD less 3.3 V.

Slow first edge after a long state
   The low latch node leaked down to about VDDD, so the holding PMOS had 1.9 V
   of drive and the first edge took up to 25 ns at ss_cold. Longer latch PMOS
   and wider cascodes fixed it.

Latch node at 85 C
   At ss, 85 C, 3.6 V the low latch node floated down to 0.41 V through the
   cascode's junction leakage, which put 3.25 V across the latch PMOS. Two
   minimum NMOS clamps from VDDD hold it near 0.76 V.

Output stage fight and cascode stress
   At ss_hot the output PMOS fought the output NMOS until the latch flipped,
   and the output cascodes reached 3.25 V while the output switched. The output
   NMOS is 3 um with a 6 um cascode, the PMOS 1.5 um, and each cascode is wider
   than the device below it.

Weak mid-rail
   The first VMID stack ran at 0.25 uA. With 34 shifters on it the operating
   point of the whole column failed. The stack now runs at about 1 uA.

Nodes left to leakage and the cost of the first shifter
   The first shifter had 20 devices, and with its input high several of its
   nodes were set by leakage alone (a latch node 2 mV above VDDD with both its
   PMOS off, and the stack nodes of the off paths). Plain Newton failed there,
   and the 34 shifters took about 90% of a whole-column run. The shifter now
   has 12 devices: two HV inverters on VDDD drive the feet of two NMOS
   cascodes, PMOS cascodes gated from VDDD sit under a cross-coupled latch,
   and a minimum PMOS ties each low latch node to VDDD while its output is
   low. Every node is driven in both states.

NMOS cascodes gated from VDDD
   With the NMOS cascodes gated from VDDD, a foot that fell ahead of its drain
   put 3.34 V across the cascode at ss, -20 C, VDD 3.6 V. The cascodes are
   gated from VMID, which keeps the peak at 2.84 to 2.95 V at VDD 3.6 V. At
   ss, 85 C, 3.6 V, VDDD 1.08 V an NMOS cascode sits in weak inversion and
   the idle shifter draws up to 93 nA, against a few nA elsewhere.

Operating point from a flat start
   With no node set, a deck that drove the column from kit buffers in the
   reset state failed its operating point at tt, ss_cold and ff_hot: dynamic
   gmin, true gmin and source stepping all failed, and the transient fallback
   took over. The analog core alone, with its switch gates on ideal sources,
   solved at every corner, and so did 35 shifters that all held one state.
   Shifters holding both states failed, and the floors were the cause: with
   them removed, 35 shifters in mixed states solved at every corner. Each
   floor closes a second loop through its PMOS cascode, and a symmetric latch
   gives the stepping no side to settle toward until the inputs take hold. The
   latch now prefers OUT high, with XLPL and XKPR 2 um long against 1 um on
   the other side, and the XFER and idle-pixel shifters take their lines from
   OUTB behind a kit inverter, so every shifter rests in its preferred state
   in the sequencer's reset state. With XLPL at 1.5 um, 35 shifters in mixed
   states solved, but the whole-column bench still failed at tt, ss_cold or
   ss_hot, depending on whether its lines came straight from the sequencer's
   XSPICE bridges or through kit buffers. At 3 um the floor beat the weakened
   pull-up and the non-preferred state failed at ss_cold. The cost is OUTB's
   rising edge, 35 ns from 10 to 90% at tt against 9 ns for OUT, which the
   core benches now carry on SAMPLEB, XFER and SELBD. The .ic lines on the 35
   shifters and every .nodeset on COL and on the linearity harness's J line
   are gone from the benches.

Sequencer and co-simulation
---------------------------

Port wider than 32 bits
   The first wrapper had one 40-bit output, and the run hung until its
   time-out because the Icarus bridge of d_cosim holds at most 32 bits a port.
   The outputs are split into a 32-bit and an 8-bit port.

Time reversal in the Icarus bridge
   With a 1 ns time unit, every rejected analog step after a digital event
   printed "time reversal" from the bridge, and each such line voids a run. The
   wrapper's time unit is 10 ns, with the clock toggling every 5 units, so a
   rejected step that goes back less than 10 ns is legal.

Floating sense nodes at the operating point
   Before the digital side runs, every output of d_cosim is low, so no pixel
   is in reset and all sixteen sense nodes float. The operating point failed.
   The column benches start the sense nodes at the reset level with .ic, as
   they are until START.

Testbenches
-----------

Crossings behind the linearity bench
   ``make crossings`` failed every linearity run on the slice, because it
   still expected ``overexposed_ok``, a figure that the linearity bench
   stopped printing when the bright bench took over overexposure. The
   script now reads the figures that the bench prints.

Planted fault on a reshaped plate
   The hold-capacitor fault patched the 44.7 um square plate, which the
   slice's 18 x 111 um plate replaced, so the patch no longer applied. It now
   slips the decimal point of the new length (11.1 um for 111 um), which
   leaves the same 0.3 pF as before.

Kit cells in the stress run
   With the two kit inverters in the column, ``make column_stress`` stopped
   twice. The inverter is defined both in signoff's cell file and in the
   kit's standard-cell netlist, which ngspice takes once, and its LV devices
   were not among the kit devices the script knew. The script now keeps the
   first of two identical definitions, as ngspice does, and refuses two
   different ones. It reports the LV devices without judging them, since
   the kit's files on this machine give them no rating.

Pivot order after a flat start
   Without the .ic lines the whole-column bench took over 35 minutes at
   ss_cold, against 9 before. It took the same 1189 time points and 4482
   iterations in its first 1.5 us as a run with the .ic lines, but SPARSE
   spent 94 s factoring against 3.5 s, with the pivot order left behind by
   the gmin stepping of the operating point. The bench now uses KLU, which
   took 14 s for the same 1.5 us, and the whole bench 7.0 minutes at ss_cold.
   On the slice's netlist KLU at its default pivot threshold needed 14,377
   Newton iterations in the first 1.5 us at tt, against 4,224 with pivots
   taken within a tenth of their column's largest entry, so the bench sets
   pivrel to 0.1 as well. The whole bench then took 6.2 to 7.1 minutes a
   corner (``make signoff``, commit d74a8b9).

Ideal current source on IBIAS
   During gmin stepping the ideal 5 uA sink pulled IBIAS far below ground and
   the poly resistor's model returned NaN. The testbench now sinks IBIAS through
   an NMOS mirror, as the next block on a chip would.

Timestep too small after switching edges
   With a 50 ns maximum step, about one run in thirty of the two-row benches,
   and every whole-column run, stopped with 'timestep too small' just after an
   edge that switches many devices at once (the START edge, the end of a slot,
   a reset). The node named in the message was always a quiet node. The first
   cure held every step to 5 ns and ran the whole column at reltol 1e-3, which
   left up to 1 mV on the floating memory gate. The benches now start from the
   reset state with defined shifter nodes (next notes), and run with gear,
   reltol 1e-4, abstol 1e-12, chgtol 1e-16 and vntol 1 uV. With abstol at
   0.1 nA a 10 pA read had moved by 5 nA. A reltol 1e-5 run of the whole
   column at tt reads dark, 50 pA and 100 pA within 0.2 nA of the bench's,
   0.003% of full scale, and the settling bench moves by 0.002% of full scale.

Shifter latches at the operating point
   From a flat start the operating point of the whole column failed at
   ss_cold through gmin and source stepping, also with every shifter node
   given by .nodeset. Each latch has two stable states and Newton found
   neither. The whole-column bench now holds every shifter node at its
   reset-state level with .ic for the operating point and releases it at the
   start of the transient. gmin stepping then converges at every corner.

Kit cells between the sequencer and the shifters
   At ff_hot the whole-column bench stopped at 5.556 us with 'timestep too
   small' in three runs out of three, 1 to 6 ns after a sequencer edge, at the
   end of the bridge's 1 ns ramp into a kit inverter. With XSPICE inverters
   and the bridge driving the shifters directly, the same window ran through
   and took 78 s against 123 s. The column bench uses this drive
   (``sequencer_logic``), and the sequencer_drive bench keeps the kit's cells.

Time reversal with long steps
   With the kit cells gone and a 50 ns maximum step, two of four corners of
   the whole-column bench printed 'time reversal' from the Icarus bridge after
   a rejected 25 ns step, which voids a run. A rejected step may go back one
   time unit of the sequencer wrapper (10 ns), so the column bench holds its
   steps to 10 ns. Verilog has no 50 ns time unit, and a 100 ns unit cannot
   place the clock's 50 ns half period.

Filter resistors on the substrate at ss_hot
   At ss_hot the operating point of every core bench failed through gmin and
   source stepping and fell back to the transient one, which left J's filtered
   gate line 50 mV from its diode and VCP 70 mV low, both still moving through
   the first microseconds. The settling bench then read 6.8% of full scale and
   the lag bench 0.56%. With ideal resistors in place of the two rhigh filter
   resistors the operating point converged, and so it did with their body
   terminal on VDD. Both now lie on an NWell at VDD, the rail that the PMOS
   gate lines follow, and settling at ss_hot is 0.069%.

COL from a flat start
   With the resistors mended, the operating point of the lag and linearity
   benches at ss_hot still failed, while the settling bench, whose drive
   differs only in how the idle rows are tied, converged. A .nodeset of COL
   alone, or of the memory gate, or of M_ref's drain, made it converge
   directly. Every core bench now starts COL at 1.05 V (it sits at 1.00 to
   1.12 V at the four corners), and the linearity bench also starts its
   harness's J line one diode below VDD.

Noise groups by device name
   Once pixel4 was drawn, the noise bench stopped with "no such vector",
   because its groups named the pixel's devices and the extracted netlist
   numbers them. The bench now writes every device's noise in each phase to
   an ASCII raw file, and ``read_noise.py`` sums devices by instance path. A
   drawn block's total is always given (``share_block_*_pct``), and the finer
   groups and the hold kT/C only where the devices keep their names.

Balance point from the transconductance peak
   A first estimate took the balance point as the middle of the pair's
   transconductance plateau, seen through the memory current. The load mirror
   leaves saturation at one end, so the estimate was 180 mV off. The linearity
   bench now has a separate pixel, amplifier and bias with ammeters on the tail
   and on the pixel's drain, and finds where the pixel carries half the tail.

Held memory gate on a leaky tie
   The noise bench first held the memory gate in the hold phase through
   1e15 ohm. The switch's junction leakage pulled the gate down to 0.16 V at
   tt, 85 C, so the memory carried almost nothing, M_o carried 26 uA in place of
   the 2 uA pedestal, and the output mirror's noise set the read noise at
   46.8 e-. The gate is now tied through 1 Gohm (noiseless), which holds it
   at its sampled voltage, and the bench prints the hold-phase IOUT
   (``iout_hold_ua``). ``read_noise.py`` fails the run unless it lies between
   1.5 and 3 uA. The four corners at 85 C give 2.04 to 2.10 uA and a read
   noise of 34.6 to 35.4 e-, with the memory as the largest share.

   With sample_hold drawn, the gate in the hold phase at ss and 85 C settled
   at 13 mV through 1 Gohm, at 0.93 V through 1 Mohm and at 0.987 V through
   10 Mohm, against 0.988 V sampled. The off switch's leakage from COL closes a
   loop through the memory and M_o, and a weak tie leaves more than one
   operating point. The tie is now 10 Mohm, which holds the gate within 1 mV,
   and its pole near 5 kHz stays far below the double-sampling corner.

Sense-node leakage of a deselected pixel
   With the pixel deselected and every other row idle, a dark sense node sank
   by 22 to 30 mV between its reset sample and the end of the frame, and an
   ammeter at the sense node read 0.40 to 0.57 pA on average, several hundred
   times the photodiode's dark current at 27 C. Almost none of this is
   leakage. The input PMOS's source, between the off select and the input, and
   COLD, which falls to 0.16 to 0.43 V in idle slots, are held only by
   leakage, and their drift reaches the sense node through the input's gate
   capacitance. The ammeter reads that displacement current, and its sign
   follows the drift. Once the pixel is selected again, the select drives the
   source, the read current drives COLD, and the charge returns.

   The runs in ``tests/leakage`` show this (for example
   ``tests/leakage/run.sh frame.sp ss_hot kick=50n``, which writes to
   ``/tmp/leakage``). ``terminals.sp`` holds the sense node with an ammeter on
   every terminal of the reset device and on the input's gate. The input's
   gate draws nothing in the kit's model, so the pixel's own leakage is the
   reset device's source junction, about 2 fA at 85 C and 0.1 fA at 27 C at
   the dark level, less the reset channel's subthreshold current from VRST.
   That current flows into the node and exceeds the junction when the node is
   low at 27 C and below.

   ``frame.sp`` reads the node 1.9 us after the pixel is selected again, the
   moment of the reset sample, one frame after the reset sample. The node has
   then fallen by 0.818 mV at ss_hot, 0.815 mV at ff_hot, 0.012 mV at tt and
   0.003 mV at ss_cold, within 15 uV of what the dark current and the junction
   take in 50 us. A probe pixel whose floating source was pulled down by 1.2
   to 1.4 V in mid-frame read the same within 2 uV, although it sat 12 to
   14 mV lower just before selection. Without the pull, the probe pixel with
   ammeters and the pixel without them read the same within 1 uV. The pixel
   therefore needs no change. The noise bench now prints the pixel's own
   leakage (``pixel_leak_fa``) at its operating point and adds it to the dark
   current before the shot-noise term.

Read noise integrated without the next stage
   The first noise estimate integrated the live output noise to 10 GHz and gave
   720 e-. The live sample is band-limited by the next stage, which is taken to
   have the output mirror's bandwidth, so its spectrum is weighted by a
   first-order pole at the measured output pole.

Comparisons in the control language
   The whole-column bench first wrote its pass figure as a chain of ``<`` and
   ``&``. ngspice's control language reads ``<`` as a redirect, so the figure
   came out empty and the run had no value. The bench now uses ``lt``, ``gt``
   and a product.

Column history at the first sample
   In ``tests/leakage/frame.sp`` with row 0 read until 0.1 us before row 1 is
   selected again, row 1's dark sense node reads 0.11 mV (tt) to 0.18 mV
   (ss_hot) lower 1.9 us after selection than after an idle column. After
   5 us of idle column the difference is 0.01 to 0.03 mV. This is the column
   settling from the previous slot, not leakage. Row 0 follows the idle slots
   and the other rows follow a read, so their dark reads may differ by this
   much. The lag bench reads row 0 and row 1 dark in one frame, and they
   differ by 1.9 to 6.0 nA at the four corners, 0.02 to 0.08% of full scale.

Planted shutter fault ended in the model's stop
   With the shutter decoded one slot late, the sequencer's self-checking
   bench listed the failing RST bits at clock 12 of row 0's own read slot,
   where the shutter released the held reset with the row selected. Six
   clocks later the column model read that row, found the output mirror's
   current at 0.37 uA, below its fitted 1 to 30 uA, and stopped with
   ``$fatal``. The bench then printed no count, so ``signoff run`` saw an
   error instead of a failed row and did not count the fault as caught
   (``make signoff``, commit 09c98c9). The model is right to stop there. The
   bench now ends at the clock after its first failure and prints the count,
   since a sequence off the timing table can leave the model in a state its
   block runs never covered.

Task with $finish ran Icarus out of memory
   The first version of that stop called a task that printed the count and
   ended with ``$finish`` from an ``always`` block. With the planted fault,
   vvp printed the stop line and then grew to 24 GB until the kernel killed
   it. With the same lines written out in the ``always`` block, the run ends
   at once. The bench keeps them there, and every test run of vvp by hand
   now has a memory limit.

Extraction's resistors stopped the stress run
   The extracted bias netlist ties three floating nets to ground through
   1e15 ohm resistors (``Rfloat0`` to ``Rfloat2``). The device stress script
   knew kit devices and ideal capacitors only, and stopped on the first of
   them after the 13-minute transient (``make column_stress``, commit
   09c98c9). It now leaves out ideal resistors with the capacitors and counts
   both in its report.

Delay capacitor across the full VDD
   The 80 fF MIM that gives XFER its 8 ns of RC went from the transfer
   switch's gate to VSS, so it carried the whole XFER swing: 3.604 V at
   ff_hot, the only element of the column above 3.3 V without its bulk
   (``make column_stress``, commit 041ea3b). It now returns to VDDD, a supply
   and as good an AC ground for the delay, where it sees at most VDD - VDDD,
   about 2.5 V. column_core gained a VDDD port for it.

Bright reads with IOUT below its window
   The bright and exposure benches put the next stage on VDD, where the
   largest read at ss_cold, 26.9 uA, pulled IOUT to 0.72 V, far below the
   1.4 to 2.6 V in which the datasheet has the next stage hold it (``make
   signoff``, commit 041ea3b). Both benches now put the next stage on its own
   3.7 V as the column bench does.

Layout
------

PCell errors that still write a GDS
   A via_stack given its column and row counts as strings threw inside the
   PCell, yet KLayout went on, wrote the GDS without the vias and ``make gds``
   passed. The layout scripts give numbers there, and the sample_hold script
   stops when a PCell draws nothing.

Two drawings at once lose the kit's PCell modules
   The .ci/run on commit 1aa9798 failed one planted fault: the layout rules
   of the patched pixel4 stopped with "nmosHV drew nothing". The kit's PCell
   library writes each preprocessed module under a fixed name in the
   temporary folder, loads it and deletes it, so a drawing that starts while
   another (here a fault's ``make gds``) is loading finds its file gone. Six
   drawings of pixel4 at once failed one in six. Each drawing, in the
   Makefile and in ``scripts/layout_rules.py``, now gets its own temporary
   folder, and eighteen drawings in three rounds of six all passed.

Body terminal of rhigh in LVS
   The filter resistors' body terminal is VDD in the schematic. Magic extracts
   the NWell under them as that terminal, but netgen does not compare it: with
   the schematic's body changed to VSS, LVS still matched. Only the extracted
   netlist carries the drawn body, so the bias runs on it are what shows it.

Wells on different nets
   column_amp has three PMOS wells: VDD under the tail and J units, TAIL under
   M_ref and its select, and the cascode's own on DR. Each ntap1 draws
   nBuLay, and the kit wants 2.2 um from nBuLay to a well of another net
   (NBL.d) and 3.2 um between nBuLay of different nets (NBL.c), more than the
   1.8 um of NW.b1. The TAIL tap sits beside M_ref and the DR tap below the
   cascode, so their nBuLay regions stay about 3.8 um apart.
   Note that the deck also derives nBuLay inside every well wider than 3 um,
   1 um in from its edge. Where that region and a tap's nBuLay only partly
   overlap, their union can fail the 1 um width of NBL.a at its inner
   corners, so the TAIL well and the VDD well above the J row are drawn to
   make the two coincide.
   Because the slices abut, any well not on VDD must stay 1.42 um inside the
   cell's right edge, since the next slice's VDD well starts 0.38 um inside
   its left edge.

Swing rows of pixel4 and bias
   The path bench that the pixel4 and bias rows name reads through the whole
   column core. While column_amp and output_mirror were not drawn, signoff
   held the row as met on the schematic only, and both rows stayed open.
   Both blocks are now drawn, so every block of the path bench is extracted
   in these two configurations.

Output mirror fingers and the fpn figure
   Drawing output_mirror split M_o and its copy into two 12/12 um fingers
   each, with dummies at the row ends. The fpn figure at tt moved from 18.6 to
   20.4 nA and fpn_dark from 13.3 to 14.3 nA over the same 30 seeds, and the
   same happened without the dummies. The kit's mismatch spread follows total
   W and L alone, so the two fingers take their own draws and the 30 samples
   are a different set. Both stay under half of the 60 nA limit.

Noise bench hold phase at ss_hot with bcs passives
   One ``make crossings`` run on commit f76a33c read 25.9 uA at IOUT in the
   noise bench's hold phase at ss_hot with the resistors and MIM at bcs, and
   the post script refused the run. CI then met the same at ss and 85 C with
   sample_hold drawn. The cause was the 1 Gohm tie of the held gate, which left
   more than one operating point (see Held memory gate on a leaky tie). With
   the 10 Mohm tie the crossings read 2.17 to 2.21 uA there (commit c3841a6).

The slice
---------

Twice the pixel pitch
   The output mirror's diode and copy are 12 by 12 um fingers, sized for
   their offset, and a turned finger with its contacts needs about 13 um of
   width. At the 10 um pitch they would have to be cut into narrower
   fingers, and the three MIMs of the slice (3 pF of hold capacitor, 2.8 pF
   on the tail's gate line and 2.2 pF on J's) would stand about 0.7 mm at
   under 10 um of width. The slice is therefore 20 um wide, twice the
   pitch, and alternate columns are read at opposite ends of the array. The
   matched quad then stacks in one column of turned fingers, D A B B A D,
   and each MIM lies over its own cell's devices.

Decoupling of the shared gate lines
   With the 1.4 pF on the tail's gate line that the plan proposed, and
   1.1 pF on J's, 63 columns reading full scale moved a dark column's read by
   25.8 nA at tt on a 64-column generator (the crosstalk bench through
   ``signoff sim``, before the MIMs were resized). Without the lumped tail
   units the move was 4.9 nA, so the tail's line carried most of it, through
   the units' drain-to-gate capacitance. The charge that the bright columns
   put on the line spreads over every column's MIM and leaks away through
   800 kohm only over tens of microseconds, so the move falls with the local
   capacitance and hardly with the number of columns. The tail's line now
   has 2.8 pF and J's 2.2 pF in each slice.

Bright scenes
-------------

A lit pixel read dark
   The reset sample followed a one-clock reset pulse and then integrated the
   pixel's light for 0.9 us until STROBE. Once the signal sample reached its
   floor, more light only pulled the reset sample down, so the read fell back
   to the dark level. The ``bright`` bench, run on the old timing (commit
   8169205, ``signoff sim`` at each corner, row 1 lit beside a dark row 0),
   read:

   .. list-table::
      :header-rows: 1

      * - Light
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - dark row
        - 2.11 uA
        - 2.07 uA
        - 2.11 uA
        - 2.19 uA
      * - 100 pA
        - 11.65 uA
        - 11.89 uA
        - 9.93 uA
        - 11.06 uA
      * - 1 nA
        - 19.54 uA
        - 20.74 uA
        - 16.41 uA
        - 17.45 uA
      * - 10 nA
        - 6.47 uA
        - 6.95 uA
        - 5.86 uA
        - 5.72 uA
      * - 1 uA
        - 2.11 uA
        - 2.05 uA
        - 2.19 uA
        - 2.31 uA

   The reset is now held from clock 9 of the read slot to clock 12 of the
   next slot, so the reset sample sees VRST through the closed reset switch
   and no light. The frame grew to 26 slots to keep the integration near 50
   us (49.6 us, from the release at clock 12 to the end of the next signal
   sample). The same bench on commit deff338 reads every light from 300 pA to
   1 uA 8.8 to 10.6 uA above the 100 pA read at the four corners.

Floating input source pumped the dark pixels
   With the select device between TAIL and the input PMOS, a deselected
   input's source floated, held only by the input's subthreshold current.
   Every step of TAIL, which moves with each row read, was rectified there:
   in the exposure bench at tt a dark pixel lost about 1 mV of sense-node
   voltage each time another row was selected, lit or dark, and its dark read
   moved by 39 nA between EXPOSE 25 and 1. The input now has its source and
   well on TAIL, and the select sits between its drain and COLD, as in the
   reference half of the column amplifier. A deselected input keeps its
   channel tied to TAIL, so its gate couples to the column through a fixed
   capacitance and gives back what it took. With schematic pixels the spread
   fell to 0.7 nA.

Select drop on the drain side squeezed the input
   On the drain side the select device carries the body effect of the well on
   TAIL and drops about 0.19 V at full scale, so the input lost that much
   drain room and the endpoint nonlinearity rose to 3.4% at tt. The load
   mirror went from 2 to 6 um wide at the same 4 um length, which lowers COLD
   by about 0.15 V. The nonlinearity is 1.82% at tt, 1.75% at ss_cold, 2.26%
   at ss_hot and 2.00% at ff_hot (``signoff sim``, commit deff338), with the
   row held at tt. The pair's gain without the old source degeneration is
   about 20% higher, so the swing rose from 9.5 to 11.4 uA at tt.

Reset released at EXPOSE 1
   Every reset is released at clock 12, when the row read in that slot is held
   at VRST or the idle pixel is selected, so the column is in the same state
   at each release. At EXPOSE 1 the shutter falls in the slot of the row below,
   whose SELB line the extracted pixel4 placed 3.2 aF from the sense node, and
   that line rises after the release. The dark read at EXPOSE 1 was 25 to 37 nA
   below the other settings (``signoff sim``, commit deff338). A Metal1 plate
   on TAIL now lies in each pixel between its select and the next pixel's
   sense node, and the extraction finds no capacitance left between a sense
   node and another row's SELB. The exposure bench also takes the
   photodiode's dark current out of each read, computed from the corner's
   temperature and the bench's own full scale, because at 85 C it adds about
   17 nA between EXPOSE 25 and 1 like any light. The dark reads then spread by
   0.4 nA at tt, 5.0 nA at ss_cold, 3.7 nA at ss_hot and 3.5 nA at ff_hot, and
   by 0.6, 5.0, 20.3 and 22.1 nA with the dark current left in (``signoff
   sim``, commit 66e52af).

Cost of the held reset
   The table compares ``make signoff`` on commit 4817ed3 (before) with
   ``make signoff`` on commit 3364436 (after), both with pixel4, sample_hold
   and bias extracted. The after column carries every change of this
   section: the held reset, the 26-slot frame, the releases at clock 12 with
   the idle pixel, the select on the drain side, the wider load mirror, the
   TAIL plate and VREF at 0.81 V. The reset feedthrough no longer cancels,
   since the reset sample holds VRST, so it lands on the dark read as an
   offset of each pixel and its spread joins the fixed pattern.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - Swing, dark to 100 pA, column bench at tt
        - 9.47 uA
        - 11.36 uA
      * - Dark read, linearity bench at tt
        - 2.11 uA
        - 3.85 uA
      * - Nonlinearity, tt
        - 1.57%
        - 1.78%
      * - Fixed pattern at 10 pA and dark, 30 samples
        - 18.9 and 12.2 nA
        - 38.7 and 38.4 nA
      * - Read noise at 85 C
        - 29.4 to 29.8 e-
        - 27.0 to 27.7 e-
      * - Settling at ss_cold
        - 0.071%
        - 0.081%
      * - Image lag (after: before a shutter, the shortest reset)
        - 0.012 to 0.060%
        - 0.011 to 0.024%
      * - Supply current over a row, tt
        - 70.6 uA
        - 70.5 uA
      * - Reset kTC of a read at 27 C
        - 59 e- (two resets)
        - 43.5 e- (one reset)
      * - Reset feedthrough and select step on the dark signal sample, tt
        - cancelled between the samples
        - -34.8 and -31.9 mV (model bench fits)
      * - Largest IOUT measured, 300 pA to 1 uA
        - 20.6 uA at ss_cold, reads falling above 1 nA
        - 27.1 uA at ss_cold, every read at or above the 100 pA read

Column model
------------

Select steps taken one edge at a time
   The first model took the sense node's step on select and on deselect from
   single edges of the block run (+19.2 and -5.9 mV at tt) and left the
   difference on the node over the frame. The 50 pA read came out 3.3% low and
   the dark read 0.24 uA below the transistors. A deselected pixel's node
   follows the other rows' selects and its own floating source node, but these
   moves undo themselves when its row is selected again (the dark row returned
   to within 0.03 mV of its level after the reset). The model now takes the
   charge only between the two selected ends of the frame, and the select step
   returns on deselect. At tt the 50 pA read then agreed within 0.03%.

Held current taken apart from the transfer edge
   The first hold run opened SAMPLE with COL held by its current source, and
   the model read 16% low at 50 pA at ff_hot. In the column, XFER closes on the
   same edge, so COL falls by about 0.2 V to the output mirror while the
   sampling switch is still turning off, and the held gate follows part of
   that fall. The hold run now closes XFER on the same edge into the output
   mirror and reads the held current 1.1 us later, as at STROBE. It showed the
   memory keeping 6.2% less than it sampled at ff_hot and less than 0.2% at the
   other corners, and the model then agreed within 0.1% at all four.

Sampling switch still on when XFER closed
   With pixel4, sample_hold and bias extracted, the endpoint nonlinearity was
   1.58% at tt, where the linearity row holds it (CI on commit e29cd1a), but
   2.29% at ff_hot and 2.28% at ff_hot with the resistors and MIM at wcs
   (``make crossings`` on commit c3841a6). M_ref's cascode kept 0.10 V above
   saturation there, so the bend was not that cascode's. The model's hold run
   showed the cause: the 6.2% loss of held current at ff_hot, which the model
   carried as a gain and an offset and which gave it 2.07% there. The
   switches turn at about 1.5 V, which a rising XFER passes some 3 ns before a
   falling SAMPLE on the same edge. In the hold
   run a 5 ns delay of XFER alone brought the loss to 0.3%, and a sampling
   switch of half the width only halved it. XFER now reaches the transfer
   switch through about 8 ns of RC (100 kohm of rhigh and 80 fF of MIM in
   ``cells/column.spice``). COL then floats for a few nanoseconds with no
   current left on it, since the memory has just taken what the column
   sources. At the end of the row XFER opens that much after SAMPLE closes,
   which leaves both on COL for a moment. The nonlinearity is then 1.94% at
   ff_hot and 1.57% at tt (``signoff sim``, commit 4817ed3), and at most 1.96%
   over the crossings (``make crossings``, commit 4817ed3), and the held
   current at ff_hot is 0.09% below what was sampled.

Reset feedthrough through PWL lines
   The model's block runs and its transistor reads drove the pixel lines from
   PWL sources with 3 ns edges behind 6 kohm, and the model followed those
   reads within 0.3%. In the column the lines come from the level shifters,
   whose outputs fall in about 0.5 ns, and the faster edge leaves more of the
   reset switch's charge on the sense node: -47.3 mV at tt against -34.8 mV.
   The whole-column bench read the dark pixel 0.34 uA above the model at tt
   and 0.50 uA above it at ff_hot, so the model read 3.46% and 5.11% low at
   50 pA (``signoff sim`` on commit 8bc1e40). The sense-node run, the
   select-step run and the transistor reads now drive rows 0 and 1 through
   the column's own shifters from 1 ns logic edges, and the column bench
   compares the model with its own reads at every corner: within 0.07% at
   50 pA (``make signoff``, commit d34d020).

Model fitted in the column bench's post without a header
   The first post of the whole-column bench stopped at its first block run:
   signoff sets SIGNOFF_HEADER for a deck's post, but the file it names is
   not written. The post now takes the corner's models, temperature and
   supplies from the top of the deck that the bench ran, up to its cell file.

Sign-off over its core-minutes with shifter-driven model runs
   With the model's block runs and transistor reads driven through the level
   shifters at the linearity bench's charge tolerance of 1e-16 C, ``make
   signoff`` took 129 core-minutes (commit 7026502), over the 120 that CI
   allows, and the model bench 4.4 to 8.6 minutes a corner. The shifters'
   edges took most of the steps. Those runs now use 1e-15 C: the reads at tt
   moved by at most 0.6 nA, and the whole run took 95.6 core-minutes
   (commit d34d020).

Operating point of the column's DC run at ss_hot
   The sweep of the column's source current started from a sense node of
   0.45 V and COL at 0.55 V, and at ss_hot gmin and source stepping both failed
   there. The sweep now starts from a dark sense node and a high COL.

Noise bench guard under an output-mirror slip
   The read-noise script refused a hold phase whose IOUT was outside 1.5 to
   3.0 uA. With the output copy planted at half width, IOUT is half the
   pedestal in both phases, and the model bench stopped before it could report
   the halved swing. The guard now compares the held IOUT with the IOUT of the
   sampling phase, where the pedestal alone flows, so it still refuses a
   sagging or starved gate and follows the mirror's own gain.
