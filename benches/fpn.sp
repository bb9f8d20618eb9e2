navpix fixed-pattern read at 10 pA
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/two_rows.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* rows 0 and 1 read after the timing table, the rest held in reset
Xcol VDD 0 VDDD IBIAS VRST VREF IOUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELBL0 SELBL1 OFFL OFFL OFFL OFFL OFFL OFFL OFFL OFFL OFFL OFFL OFFL OFFL OFFL OFFL
+ RSTL0 RSTL1 ONL ONL ONL ONL ONL ONL ONL ONL ONL ONL ONL ONL ONL ONL
+ SAMPLEL XFERL
+ column
Xdrive SELBL0 SELBL1 RSTL0 RSTL1 SAMPLEL XFERL OFFL ONL VDDD 0 two_rows vddd={vddd}

* row 0 at 10 pA, row 1 dark
Xpd0 PD0 0 photodiode iph=10p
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
Vns VNS 0 {vdd + 1.2}
Xns IOUT VNS next_stage

* Steps are held to 5 ns and Newton gets more iterations: a long step into the edges of
* many switches at once ended in 'timestep too small'.
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15 vntol=1e-5 itl1=500 itl4=100
.save i(Vns)
.tran 5n 55u
.control
run

* reads at the end of clock 18 of rows 0 and 1 in frame 1
meas tran i0 find i(Vns) at=52.45u
meas tran i1 find i(Vns) at=54.45u
let read10_ua = -i0*1e6
let dark_ua = -i1*1e6
echo "read10_ua = $&read10_ua"
echo "dark_ua = $&dark_ua"
.endc
.end
