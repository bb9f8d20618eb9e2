* timing-table sources for rows 0 and 1
* Rows 0 and 1 are read in frames 0 and 1 exactly as the sequencer reads them; the other rows stay in reset.
.subckt two_rows SELBL0 SELBL1 RSTL0 RSTL1 SAMPLEL XFERL OFFL ONL VDDD VSS params: tstart=0.55u tclk=100n vddd=1.2
.param e=1n
.param a0={tstart}
.param a1={tstart + 20*tclk}
.param b0={tstart + 500*tclk}
.param b1={tstart + 520*tclk}
.param b2={tstart + 540*tclk}

* select, low for the row's slot
Vselb0 SELBA0 VSS PWL(0 {vddd} {a0} {vddd} {a0+e} 0 {a1} 0 {a1+e} {vddd} {b0} {vddd} {b0+e} 0 {b1} 0 {b1+e} {vddd})
Vselb1 SELBA1 VSS PWL(0 {vddd} {a1} {vddd} {a1+e} 0 {a1+20*tclk} 0 {a1+20*tclk+e} {vddd} {b1} {vddd} {b1+e} 0 {b2} 0 {b2+e} {vddd})

* reset, high until the start and in clock 9 of the row's slot
Vrst0 RSTA0 VSS PWL(0 {vddd} {a0} {vddd} {a0+e} 0 {a0+9*tclk} 0 {a0+9*tclk+e} {vddd} {a0+10*tclk} {vddd} {a0+10*tclk+e} 0
+ {b0+9*tclk} 0 {b0+9*tclk+e} {vddd} {b0+10*tclk} {vddd} {b0+10*tclk+e} 0)
Vrst1 RSTA1 VSS PWL(0 {vddd} {a0} {vddd} {a0+e} 0 {a1+9*tclk} 0 {a1+9*tclk+e} {vddd} {a1+10*tclk} {vddd} {a1+10*tclk+e} 0
+ {b1+9*tclk} 0 {b1+9*tclk+e} {vddd} {b1+10*tclk} {vddd} {b1+10*tclk+e} 0)

* sample in clocks 0 to 7 and through idle time, transfer in clocks 8 to 19
Vsample SAMPLEA VSS PWL(0 {vddd} {a0+8*tclk} {vddd} {a0+8*tclk+e} 0 {a1} 0 {a1+e} {vddd}
+ {a1+8*tclk} {vddd} {a1+8*tclk+e} 0 {a1+20*tclk} 0 {a1+20*tclk+e} {vddd}
+ {b0+8*tclk} {vddd} {b0+8*tclk+e} 0 {b1} 0 {b1+e} {vddd}
+ {b1+8*tclk} {vddd} {b1+8*tclk+e} 0 {b2} 0 {b2+e} {vddd})
Vxfer XFERA VSS PWL(0 0 {a0+8*tclk} 0 {a0+8*tclk+e} {vddd} {a1} {vddd} {a1+e} 0
+ {a1+8*tclk} 0 {a1+8*tclk+e} {vddd} {a1+20*tclk} {vddd} {a1+20*tclk+e} 0
+ {b0+8*tclk} 0 {b0+8*tclk+e} {vddd} {b1} {vddd} {b1+e} 0
+ {b1+8*tclk} 0 {b1+8*tclk+e} {vddd} {b2} {vddd} {b2+e} 0)

* levels for the rows that are not read
Voff OFFA VSS {vddd}

* drive each line through a kit buffer
Xbselb0 SELBL0 SELBA0 VDDD VSS sg13g2_buf_1
Xbselb1 SELBL1 SELBA1 VDDD VSS sg13g2_buf_1
Xbrst0 RSTL0 RSTA0 VDDD VSS sg13g2_buf_1
Xbrst1 RSTL1 RSTA1 VDDD VSS sg13g2_buf_1
Xbsample SAMPLEL SAMPLEA VDDD VSS sg13g2_buf_1
Xbxfer XFERL XFERA VDDD VSS sg13g2_buf_1
Xboff OFFL OFFA VDDD VSS sg13g2_buf_1
Xbon ONL OFFA VDDD VSS sg13g2_buf_1
.ends two_rows
