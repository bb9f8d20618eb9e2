* Switch drive for rows 0 and 1 of the column core

* Rows 0 and 1 are read in frames 0 and 1 as the sequencer reads them, and the other rows stay in reset.
* Each line is a VDD-level source behind the level shifter's 6 kohm output resistance, with its edges
* from the level_shifter bench at typical: a falling output 3 ns from 10 to 90%, a rising one 9 ns and
* starting 3.5 ns later, since the latch's pull-up is the weak side. SAMPLEB, XFER and SELBD come from
* a shifter's OUTB, whose pull-up is weaker still, so they rise in 35 ns. A row is therefore selected
* before the other line is released, as with the shifters. Every line starts in the sequencer's reset state.
* Row 1 takes a shutter reset expose1 slots ahead of its frame 1 read when expose1 is below 25.
.subckt core_rows SELB0 SELB1 RST0 RST1 SAMPLE SAMPLEB XFER SELBD OFF ON VSS
+ params: tstart=0.55u tclk=100n vhigh=3.3 fall=3n rise=9n rise_outb=35n lag=3.5n rout=6k expose1=25
.param slot={20*tclk}
.param a0={tstart}
.param a1={tstart + slot}
.param a2={tstart + 2*slot}
.param b0={tstart + 26*slot}
.param b1={tstart + 27*slot}
.param b2={tstart + 28*slot}
.param ef={fall/0.8}
.param er={rise/0.8}
.param erb={rise_outb/0.8}
.param dr={lag}
.param h={vhigh}

* shutter of row 1, clocks 9 to 11 of its slot; flat at the whole frame
.param shutter={expose1 < 25 ? b1 - expose1*slot + 9*tclk : a2 + 14*tclk}
.param hs={expose1 < 25 ? h : 0}

* select, low for the row's slot
Vselb0 SELBA0 VSS PWL(0 {h} {a0} {h} {a0+ef} 0 {a1+dr} 0 {a1+dr+er} {h}
+ {b0} {h} {b0+ef} 0 {b1+dr} 0 {b1+dr+er} {h})
Vselb1 SELBA1 VSS PWL(0 {h} {a1} {h} {a1+ef} 0 {a2+dr} 0 {a2+dr+er} {h}
+ {b1} {h} {b1+ef} 0 {b2+dr} 0 {b2+dr+er} {h})

* idle pixel, selected while neither row is
Vselbd SELBDA VSS PWL(0 0 {a0+dr} 0 {a0+dr+erb} {h} {a2} {h} {a2+ef} 0
+ {b0+dr} 0 {b0+dr+erb} {h} {b2} {h} {b2+ef} 0)

* reset, held from START and from clock 9 of the row's slot to clock 12 of the next
Vrst0 RSTA0 VSS PWL(0 {h} {a1+12*tclk} {h} {a1+12*tclk+ef} 0
+ {b0+9*tclk+dr} 0 {b0+9*tclk+dr+er} {h} {b1+12*tclk} {h} {b1+12*tclk+ef} 0)
Vrst1 RSTA1 VSS PWL(0 {h} {a2+12*tclk} {h} {a2+12*tclk+ef} 0
+ {shutter+dr} 0 {shutter+dr+er} {hs} {shutter+3*tclk} {hs} {shutter+3*tclk+ef} 0
+ {b1+9*tclk+dr} 0 {b1+9*tclk+dr+er} {h} {b2+12*tclk} {h} {b2+12*tclk+ef} 0)

* sample in clocks 0 to 7 and through idle time, transfer in clocks 8 to 19
Vsample SAMPLEA VSS PWL(0 {h} {a0+8*tclk} {h} {a0+8*tclk+ef} 0 {a1+dr} 0 {a1+dr+er} {h}
+ {a1+8*tclk} {h} {a1+8*tclk+ef} 0 {a2+dr} 0 {a2+dr+er} {h}
+ {b0+8*tclk} {h} {b0+8*tclk+ef} 0 {b1+dr} 0 {b1+dr+er} {h}
+ {b1+8*tclk} {h} {b1+8*tclk+ef} 0 {b2+dr} 0 {b2+dr+er} {h})
Vsampleb SAMPLEBA VSS PWL(0 0 {a0+8*tclk+dr} 0 {a0+8*tclk+dr+erb} {h} {a1} {h} {a1+ef} 0
+ {a1+8*tclk+dr} 0 {a1+8*tclk+dr+erb} {h} {a2} {h} {a2+ef} 0
+ {b0+8*tclk+dr} 0 {b0+8*tclk+dr+erb} {h} {b1} {h} {b1+ef} 0
+ {b1+8*tclk+dr} 0 {b1+8*tclk+dr+erb} {h} {b2} {h} {b2+ef} 0)
Vxfer XFERA VSS PWL(0 0 {a0+8*tclk+dr} 0 {a0+8*tclk+dr+erb} {h} {a1} {h} {a1+ef} 0
+ {a1+8*tclk+dr} 0 {a1+8*tclk+dr+erb} {h} {a2} {h} {a2+ef} 0
+ {b0+8*tclk+dr} 0 {b0+8*tclk+dr+erb} {h} {b1} {h} {b1+ef} 0
+ {b1+8*tclk+dr} 0 {b1+8*tclk+dr+erb} {h} {b2} {h} {b2+ef} 0)

* levels of the rows that are not read
Voff OFFA VSS {h}

* shifter output resistance
Rselb0 SELBA0 SELB0 {rout}
Rselb1 SELBA1 SELB1 {rout}
Rselbd SELBDA SELBD {rout}
Rrst0 RSTA0 RST0 {rout}
Rrst1 RSTA1 RST1 {rout}
Rsample SAMPLEA SAMPLE {rout}
Rsampleb SAMPLEBA SAMPLEB {rout}
Rxfer XFERA XFER {rout}
Roff OFFA OFF {rout}
Ron OFFA ON {rout}
.ends core_rows
