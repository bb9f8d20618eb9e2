* Switch drive for rows 0 and 1 of the column core

* Rows 0 and 1 are read in frames 0 and 1 as the sequencer reads them, and the other rows stay in reset.
* Each line is a VDD-level source with the level shifter's 12 ns edge behind its 6 kohm pull-down resistance,
* both from the level_shifter bench at typical, so a block bench carries no shifters. Every line starts
* in the sequencer's reset state.
.subckt core_rows SELB0 SELB1 RST0 RST1 SAMPLE SAMPLEB XFER OFF ON VSS
+ params: tstart=0.55u tclk=100n vhigh=3.3 edge=12n rout=6k
.param a0={tstart}
.param a1={tstart + 20*tclk}
.param b0={tstart + 500*tclk}
.param b1={tstart + 520*tclk}
.param b2={tstart + 540*tclk}
.param e={edge/0.8}
.param h={vhigh}

* select, low for the row's slot
Vselb0 SELBA0 VSS PWL(0 {h} {a0} {h} {a0+e} 0 {a1} 0 {a1+e} {h} {b0} {h} {b0+e} 0 {b1} 0 {b1+e} {h})
Vselb1 SELBA1 VSS PWL(0 {h} {a1} {h} {a1+e} 0 {a1+20*tclk} 0 {a1+20*tclk+e} {h} {b1} {h} {b1+e} 0 {b2} 0 {b2+e} {h})

* reset, high until the start and in clock 9 of the row's slot
Vrst0 RSTA0 VSS PWL(0 {h} {a0} {h} {a0+e} 0 {a0+9*tclk} 0 {a0+9*tclk+e} {h} {a0+10*tclk} {h} {a0+10*tclk+e} 0
+ {b0+9*tclk} 0 {b0+9*tclk+e} {h} {b0+10*tclk} {h} {b0+10*tclk+e} 0)
Vrst1 RSTA1 VSS PWL(0 {h} {a0} {h} {a0+e} 0 {a1+9*tclk} 0 {a1+9*tclk+e} {h} {a1+10*tclk} {h} {a1+10*tclk+e} 0
+ {b1+9*tclk} 0 {b1+9*tclk+e} {h} {b1+10*tclk} {h} {b1+10*tclk+e} 0)

* sample in clocks 0 to 7 and through idle time, transfer in clocks 8 to 19
Vsample SAMPLEA VSS PWL(0 {h} {a0+8*tclk} {h} {a0+8*tclk+e} 0 {a1} 0 {a1+e} {h}
+ {a1+8*tclk} {h} {a1+8*tclk+e} 0 {a1+20*tclk} 0 {a1+20*tclk+e} {h}
+ {b0+8*tclk} {h} {b0+8*tclk+e} 0 {b1} 0 {b1+e} {h}
+ {b1+8*tclk} {h} {b1+8*tclk+e} 0 {b2} 0 {b2+e} {h})
Vsampleb SAMPLEBA VSS PWL(0 0 {a0+8*tclk} 0 {a0+8*tclk+e} {h} {a1} {h} {a1+e} 0
+ {a1+8*tclk} 0 {a1+8*tclk+e} {h} {a1+20*tclk} {h} {a1+20*tclk+e} 0
+ {b0+8*tclk} 0 {b0+8*tclk+e} {h} {b1} {h} {b1+e} 0
+ {b1+8*tclk} 0 {b1+8*tclk+e} {h} {b2} {h} {b2+e} 0)
Vxfer XFERA VSS PWL(0 0 {a0+8*tclk} 0 {a0+8*tclk+e} {h} {a1} {h} {a1+e} 0
+ {a1+8*tclk} 0 {a1+8*tclk+e} {h} {a1+20*tclk} {h} {a1+20*tclk+e} 0
+ {b0+8*tclk} 0 {b0+8*tclk+e} {h} {b1} {h} {b1+e} 0
+ {b1+8*tclk} 0 {b1+8*tclk+e} {h} {b2} {h} {b2+e} 0)

* levels of the rows that are not read
Voff OFFA VSS {h}

* shifter output resistance
Rselb0 SELBA0 SELB0 {rout}
Rselb1 SELBA1 SELB1 {rout}
Rrst0 RSTA0 RST0 {rout}
Rrst1 RSTA1 RST1 {rout}
Rsample SAMPLEA SAMPLE {rout}
Rsampleb SAMPLEBA SAMPLEB {rout}
Rxfer XFERA XFER {rout}
Roff OFFA OFF {rout}
Ron OFFA ON {rout}
.ends core_rows
