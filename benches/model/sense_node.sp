navpix model block run: sense node of two pixels over a frame
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/logic_rows.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* rows 0 and 1 driven through their level shifters, the rest held in reset
Xcol VDD 0 VDDD IBIAS VRST VREF IOUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELBL0 SELBL1 RSTL0 RSTL1 SAMPLEL XFERL SELBDL
+ column_rows vhigh={vdd}
Xdrive SELBL0 SELBL1 RSTL0 RSTL1 SAMPLEL XFERL SELBDL 0 logic_rows vhigh={vddd}

* row 0 integrates 100 pA for the capacitance, row 1 stays dark for the steps and the leakage
Xpd0 PD0 0 photodiode iph=100p
Xpd1 PD1 0 photodiode
Xpd2 PD2 0 photodiode
Xpd3 PD3 0 photodiode
Xpd4 PD4 0 photodiode
Xpd5 PD5 0 photodiode
Xpd6 PD6 0 photodiode
Xpd7 PD7 0 photodiode
Xpd8 PD8 0 photodiode
Xpd9 PD9 0 photodiode
Xpd10 PD10 0 photodiode
Xpd11 PD11 0 photodiode
Xpd12 PD12 0 photodiode
Xpd13 PD13 0 photodiode
Xpd14 PD14 0 photodiode
Xpd15 PD15 0 photodiode

* next stage
Vns VNS 0 {vdd}
Xns IOUT VNS next_stage

* charge tolerance as in the transistor reads
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-15 vntol=1e-6 itl1=500 itl4=100
.control
* frame 0 and the signal samples of rows 0 and 1 in frame 1, sampled every 10 ns
tran 10n 55.4u 0 50n
linearize v(PD0) v(PD1) v(VRST)
set wr_singlescale
set wr_vecnames
wrdata sense_node.txt v(PD0) v(PD1) v(VRST)
.endc
.end
