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
