* navpix column under its sequencer

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

Xcol VDD 0 VDDDCOL IBIAS VRST VREF IOUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELBL0 SELBL1 SELBL2 SELBL3 SELBL4 SELBL5 SELBL6 SELBL7 SELBL8 SELBL9 SELBL10 SELBL11 SELBL12 SELBL13 SELBL14 SELBL15
+ RSTL0 RSTL1 RSTL2 RSTL3 RSTL4 RSTL5 RSTL6 RSTL7 RSTL8 RSTL9 RSTL10 RSTL11 RSTL12 RSTL13 RSTL14 RSTL15
+ SAMPLEL XFERL SELBDL
+ column

* measure the column's own VDDD current apart from the sequencer's
Vdddcol VDDD VDDDCOL 0

* sequencer, released from reset at 0.2 us and started at 0.5 us
Vrstn RSTNSRC 0 PWL(0 0 0.2u 0 {0.2u+1n} {vddd})
Rrstn RSTNSRC RST_N 1k
Vstart STARTSRC 0 PWL(0 0 0.5u 0 {0.5u+1n} {vddd} 0.7u {vddd} {0.7u+1n} 0)
Rstart STARTSRC START 1k
* exposure setting, whole frame unless the deck sets expose
.param expose=25
Vexpose4 EXPOSE4 0 {vddd*(floor(expose/16) - 2*floor(expose/32))}
Vexpose3 EXPOSE3 0 {vddd*(floor(expose/8) - 2*floor(expose/16))}
Vexpose2 EXPOSE2 0 {vddd*(floor(expose/4) - 2*floor(expose/8))}
Vexpose1 EXPOSE1 0 {vddd*(floor(expose/2) - 2*floor(expose/4))}
Vexpose0 EXPOSE0 0 {vddd*(expose - 2*floor(expose/2))}
Xseq RST_N START EXPOSE4 EXPOSE3 EXPOSE2 EXPOSE1 EXPOSE0 VDDD 0
+ SELBL0 SELBL1 SELBL2 SELBL3 SELBL4 SELBL5 SELBL6 SELBL7 SELBL8 SELBL9 SELBL10 SELBL11 SELBL12 SELBL13 SELBL14 SELBL15
+ RSTL0 RSTL1 RSTL2 RSTL3 RSTL4 RSTL5 RSTL6 RSTL7 RSTL8 RSTL9 RSTL10 RSTL11 RSTL12 RSTL13 RSTL14 RSTL15
+ SAMPLEL XFERL SELBDL STROBE VALID ROW0 ROW1 ROW2 ROW3
+ sequencer_logic vddd={vddd}

* start every level shifter in the reset state
* Each latch has two stable states. From a flat start, and with .nodeset, the operating point failed at
* ss_cold through gmin and source stepping, so every shifter node is held at its reset-state level for the
* operating point and released at the start of the transient. The inputs are high in the reset state
* except XFER's and the idle pixel's select, which are low.
.ic v(xcol.xls_selb0.inb)=0 v(xcol.xls_selb0.inbb)={vddd} v(xcol.xls_selb0.latchl)={vddd} v(xcol.xls_selb0.latchr)={vdd} v(xcol.selb0)={vdd} v(xcol.selbn0)=0
.ic v(xcol.xls_selb1.inb)=0 v(xcol.xls_selb1.inbb)={vddd} v(xcol.xls_selb1.latchl)={vddd} v(xcol.xls_selb1.latchr)={vdd} v(xcol.selb1)={vdd} v(xcol.selbn1)=0
.ic v(xcol.xls_selb2.inb)=0 v(xcol.xls_selb2.inbb)={vddd} v(xcol.xls_selb2.latchl)={vddd} v(xcol.xls_selb2.latchr)={vdd} v(xcol.selb2)={vdd} v(xcol.selbn2)=0
.ic v(xcol.xls_selb3.inb)=0 v(xcol.xls_selb3.inbb)={vddd} v(xcol.xls_selb3.latchl)={vddd} v(xcol.xls_selb3.latchr)={vdd} v(xcol.selb3)={vdd} v(xcol.selbn3)=0
.ic v(xcol.xls_selb4.inb)=0 v(xcol.xls_selb4.inbb)={vddd} v(xcol.xls_selb4.latchl)={vddd} v(xcol.xls_selb4.latchr)={vdd} v(xcol.selb4)={vdd} v(xcol.selbn4)=0
.ic v(xcol.xls_selb5.inb)=0 v(xcol.xls_selb5.inbb)={vddd} v(xcol.xls_selb5.latchl)={vddd} v(xcol.xls_selb5.latchr)={vdd} v(xcol.selb5)={vdd} v(xcol.selbn5)=0
.ic v(xcol.xls_selb6.inb)=0 v(xcol.xls_selb6.inbb)={vddd} v(xcol.xls_selb6.latchl)={vddd} v(xcol.xls_selb6.latchr)={vdd} v(xcol.selb6)={vdd} v(xcol.selbn6)=0
.ic v(xcol.xls_selb7.inb)=0 v(xcol.xls_selb7.inbb)={vddd} v(xcol.xls_selb7.latchl)={vddd} v(xcol.xls_selb7.latchr)={vdd} v(xcol.selb7)={vdd} v(xcol.selbn7)=0
.ic v(xcol.xls_selb8.inb)=0 v(xcol.xls_selb8.inbb)={vddd} v(xcol.xls_selb8.latchl)={vddd} v(xcol.xls_selb8.latchr)={vdd} v(xcol.selb8)={vdd} v(xcol.selbn8)=0
.ic v(xcol.xls_selb9.inb)=0 v(xcol.xls_selb9.inbb)={vddd} v(xcol.xls_selb9.latchl)={vddd} v(xcol.xls_selb9.latchr)={vdd} v(xcol.selb9)={vdd} v(xcol.selbn9)=0
.ic v(xcol.xls_selb10.inb)=0 v(xcol.xls_selb10.inbb)={vddd} v(xcol.xls_selb10.latchl)={vddd} v(xcol.xls_selb10.latchr)={vdd} v(xcol.selb10)={vdd} v(xcol.selbn10)=0
.ic v(xcol.xls_selb11.inb)=0 v(xcol.xls_selb11.inbb)={vddd} v(xcol.xls_selb11.latchl)={vddd} v(xcol.xls_selb11.latchr)={vdd} v(xcol.selb11)={vdd} v(xcol.selbn11)=0
.ic v(xcol.xls_selb12.inb)=0 v(xcol.xls_selb12.inbb)={vddd} v(xcol.xls_selb12.latchl)={vddd} v(xcol.xls_selb12.latchr)={vdd} v(xcol.selb12)={vdd} v(xcol.selbn12)=0
.ic v(xcol.xls_selb13.inb)=0 v(xcol.xls_selb13.inbb)={vddd} v(xcol.xls_selb13.latchl)={vddd} v(xcol.xls_selb13.latchr)={vdd} v(xcol.selb13)={vdd} v(xcol.selbn13)=0
.ic v(xcol.xls_selb14.inb)=0 v(xcol.xls_selb14.inbb)={vddd} v(xcol.xls_selb14.latchl)={vddd} v(xcol.xls_selb14.latchr)={vdd} v(xcol.selb14)={vdd} v(xcol.selbn14)=0
.ic v(xcol.xls_selb15.inb)=0 v(xcol.xls_selb15.inbb)={vddd} v(xcol.xls_selb15.latchl)={vddd} v(xcol.xls_selb15.latchr)={vdd} v(xcol.selb15)={vdd} v(xcol.selbn15)=0
.ic v(xcol.xls_rst0.inb)=0 v(xcol.xls_rst0.inbb)={vddd} v(xcol.xls_rst0.latchl)={vddd} v(xcol.xls_rst0.latchr)={vdd} v(xcol.rst0)={vdd} v(xcol.rstn0)=0
.ic v(xcol.xls_rst1.inb)=0 v(xcol.xls_rst1.inbb)={vddd} v(xcol.xls_rst1.latchl)={vddd} v(xcol.xls_rst1.latchr)={vdd} v(xcol.rst1)={vdd} v(xcol.rstn1)=0
.ic v(xcol.xls_rst2.inb)=0 v(xcol.xls_rst2.inbb)={vddd} v(xcol.xls_rst2.latchl)={vddd} v(xcol.xls_rst2.latchr)={vdd} v(xcol.rst2)={vdd} v(xcol.rstn2)=0
.ic v(xcol.xls_rst3.inb)=0 v(xcol.xls_rst3.inbb)={vddd} v(xcol.xls_rst3.latchl)={vddd} v(xcol.xls_rst3.latchr)={vdd} v(xcol.rst3)={vdd} v(xcol.rstn3)=0
.ic v(xcol.xls_rst4.inb)=0 v(xcol.xls_rst4.inbb)={vddd} v(xcol.xls_rst4.latchl)={vddd} v(xcol.xls_rst4.latchr)={vdd} v(xcol.rst4)={vdd} v(xcol.rstn4)=0
.ic v(xcol.xls_rst5.inb)=0 v(xcol.xls_rst5.inbb)={vddd} v(xcol.xls_rst5.latchl)={vddd} v(xcol.xls_rst5.latchr)={vdd} v(xcol.rst5)={vdd} v(xcol.rstn5)=0
.ic v(xcol.xls_rst6.inb)=0 v(xcol.xls_rst6.inbb)={vddd} v(xcol.xls_rst6.latchl)={vddd} v(xcol.xls_rst6.latchr)={vdd} v(xcol.rst6)={vdd} v(xcol.rstn6)=0
.ic v(xcol.xls_rst7.inb)=0 v(xcol.xls_rst7.inbb)={vddd} v(xcol.xls_rst7.latchl)={vddd} v(xcol.xls_rst7.latchr)={vdd} v(xcol.rst7)={vdd} v(xcol.rstn7)=0
.ic v(xcol.xls_rst8.inb)=0 v(xcol.xls_rst8.inbb)={vddd} v(xcol.xls_rst8.latchl)={vddd} v(xcol.xls_rst8.latchr)={vdd} v(xcol.rst8)={vdd} v(xcol.rstn8)=0
.ic v(xcol.xls_rst9.inb)=0 v(xcol.xls_rst9.inbb)={vddd} v(xcol.xls_rst9.latchl)={vddd} v(xcol.xls_rst9.latchr)={vdd} v(xcol.rst9)={vdd} v(xcol.rstn9)=0
.ic v(xcol.xls_rst10.inb)=0 v(xcol.xls_rst10.inbb)={vddd} v(xcol.xls_rst10.latchl)={vddd} v(xcol.xls_rst10.latchr)={vdd} v(xcol.rst10)={vdd} v(xcol.rstn10)=0
.ic v(xcol.xls_rst11.inb)=0 v(xcol.xls_rst11.inbb)={vddd} v(xcol.xls_rst11.latchl)={vddd} v(xcol.xls_rst11.latchr)={vdd} v(xcol.rst11)={vdd} v(xcol.rstn11)=0
.ic v(xcol.xls_rst12.inb)=0 v(xcol.xls_rst12.inbb)={vddd} v(xcol.xls_rst12.latchl)={vddd} v(xcol.xls_rst12.latchr)={vdd} v(xcol.rst12)={vdd} v(xcol.rstn12)=0
.ic v(xcol.xls_rst13.inb)=0 v(xcol.xls_rst13.inbb)={vddd} v(xcol.xls_rst13.latchl)={vddd} v(xcol.xls_rst13.latchr)={vdd} v(xcol.rst13)={vdd} v(xcol.rstn13)=0
.ic v(xcol.xls_rst14.inb)=0 v(xcol.xls_rst14.inbb)={vddd} v(xcol.xls_rst14.latchl)={vddd} v(xcol.xls_rst14.latchr)={vdd} v(xcol.rst14)={vdd} v(xcol.rstn14)=0
.ic v(xcol.xls_rst15.inb)=0 v(xcol.xls_rst15.inbb)={vddd} v(xcol.xls_rst15.latchl)={vddd} v(xcol.xls_rst15.latchr)={vdd} v(xcol.rst15)={vdd} v(xcol.rstn15)=0
.ic v(xcol.xls_sample.inb)=0 v(xcol.xls_sample.inbb)={vddd} v(xcol.xls_sample.latchl)={vddd} v(xcol.xls_sample.latchr)={vdd} v(xcol.sample)={vdd} v(xcol.sampleb)=0
.ic v(xcol.xls_xfer.inb)={vddd} v(xcol.xls_xfer.inbb)=0 v(xcol.xls_xfer.latchl)={vdd} v(xcol.xls_xfer.latchr)={vddd} v(xcol.xfer)=0 v(xcol.xfern)={vdd}
.ic v(xcol.xls_selbd.inb)={vddd} v(xcol.xls_selbd.inbb)=0 v(xcol.xls_selbd.latchl)={vdd} v(xcol.xls_selbd.latchr)={vddd} v(xcol.selbd)=0 v(xcol.selbdn)={vdd}

* start COL near its reset-state level, as the core benches do
* With the drawn blocks extracted, the operating point at ss_hot failed without it and fell back to
* the transient one.
.nodeset v(xcol.col)=1.05
