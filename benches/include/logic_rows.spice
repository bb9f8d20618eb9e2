* Rows 0 and 1 of the column, driven through its level shifters

* column with the shifters of rows 0 and 1 and of the column's own lines
* These are the column's shifters as it instances them, so the gate lines get their edges, levels and
* delays. The other rows stay deselected and in reset, and their lines come from VDD through 6 kohm, a
* shifter's output resistance: their 28 shifters never switch and would triple the run time.
.subckt column_rows VDD VSS VDDD IBIAS VRST VREF IOUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELBL0 SELBL1 RSTL0 RSTL1 SAMPLEL XFERL SELBDL
+ params: vhigh=3.3
Xcore VDD VSS VRST VREF IOUT COL COL VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELB0 SELB1 HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD
+ RST0 RST1 HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD HELD
+ SAMPLE SAMPLEB XFER SELBD
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD VSS bias
Xls_selb0 SELBL0 SELB0 SELBN0 VDD VDDD VMID VSS level_shifter
Xls_selb1 SELBL1 SELB1 SELBN1 VDD VDDD VMID VSS level_shifter
Xls_rst0 RSTL0 RST0 RSTN0 VDD VDDD VMID VSS level_shifter
Xls_rst1 RSTL1 RST1 RSTN1 VDD VDDD VMID VSS level_shifter
Xls_sample SAMPLEL SAMPLE SAMPLEB VDD VDDD VMID VSS level_shifter
Xinv_xfer XFERI XFERL VDDD VSS sg13g2_inv_1
Xls_xfer XFERI XFERN XFER VDD VDDD VMID VSS level_shifter
Xinv_selbd SELBDI SELBDL VDDD VSS sg13g2_inv_1
Xls_selbd SELBDI SELBDN SELBD VDD VDDD VMID VSS level_shifter
Vheld HELDA VSS {vhigh}
Rheld HELDA HELD 6k
.ends column_rows

* timing table of rows 0 and 1 on VDDD
* Rows 0 and 1 are read in frames 0 and 1 as the sequencer reads them. Every edge lies on a clock and
* takes 1 ns, as the whole-column bench's bridges give it, and every line starts in the sequencer's
* reset state.
* Row 1 takes a shutter reset expose1 slots ahead of its frame 1 read when expose1 is below 25.
.subckt logic_rows SELBL0 SELBL1 RSTL0 RSTL1 SAMPLEL XFERL SELBDL VSS
+ params: tstart=0.55u tclk=100n vhigh=1.2 edge=1n expose1=25
.param slot={20*tclk}
.param a0={tstart}
.param a1={tstart + slot}
.param a2={tstart + 2*slot}
.param b0={tstart + 26*slot}
.param b1={tstart + 27*slot}
.param b2={tstart + 28*slot}
.param e={edge}
.param h={vhigh}

* shutter of row 1, clocks 9 to 11 of its slot; flat at the whole frame
.param shutter={expose1 < 25 ? b1 - expose1*slot + 9*tclk : a2 + 14*tclk}
.param hs={expose1 < 25 ? h : 0}

* select, low for the row's slot
Vselb0 SELBL0 VSS PWL(0 {h} {a0} {h} {a0+e} 0 {a1} 0 {a1+e} {h}
+ {b0} {h} {b0+e} 0 {b1} 0 {b1+e} {h})
Vselb1 SELBL1 VSS PWL(0 {h} {a1} {h} {a1+e} 0 {a2} 0 {a2+e} {h}
+ {b1} {h} {b1+e} 0 {b2} 0 {b2+e} {h})

* idle pixel, selected while neither row is
Vselbd SELBDL VSS PWL(0 0 {a0} 0 {a0+e} {h} {a2} {h} {a2+e} 0
+ {b0} 0 {b0+e} {h} {b2} {h} {b2+e} 0)

* reset, held from START and from clock 9 of the row's slot to clock 12 of the next
Vrst0 RSTL0 VSS PWL(0 {h} {a1+12*tclk} {h} {a1+12*tclk+e} 0
+ {b0+9*tclk} 0 {b0+9*tclk+e} {h} {b1+12*tclk} {h} {b1+12*tclk+e} 0)
Vrst1 RSTL1 VSS PWL(0 {h} {a2+12*tclk} {h} {a2+12*tclk+e} 0
+ {shutter} 0 {shutter+e} {hs} {shutter+3*tclk} {hs} {shutter+3*tclk+e} 0
+ {b1+9*tclk} 0 {b1+9*tclk+e} {h} {b2+12*tclk} {h} {b2+12*tclk+e} 0)

* sample in clocks 0 to 7 and through idle time, transfer in clocks 8 to 19
Vsample SAMPLEL VSS PWL(0 {h} {a0+8*tclk} {h} {a0+8*tclk+e} 0 {a1} 0 {a1+e} {h}
+ {a1+8*tclk} {h} {a1+8*tclk+e} 0 {a2} 0 {a2+e} {h}
+ {b0+8*tclk} {h} {b0+8*tclk+e} 0 {b1} 0 {b1+e} {h}
+ {b1+8*tclk} {h} {b1+8*tclk+e} 0 {b2} 0 {b2+e} {h})
Vxfer XFERL VSS PWL(0 0 {a0+8*tclk} 0 {a0+8*tclk+e} {h} {a1} {h} {a1+e} 0
+ {a1+8*tclk} 0 {a1+8*tclk+e} {h} {a2} {h} {a2+e} 0
+ {b0+8*tclk} 0 {b0+8*tclk+e} {h} {b1} {h} {b1+e} 0
+ {b1+8*tclk} 0 {b1+8*tclk+e} {h} {b2} {h} {b2+e} 0)
.ends logic_rows
