navpix model reference: transistor reads of rows 0 and 1 in frame 1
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
Xdrive SELBL0 SELBL1 RSTL0 RSTL1 SAMPLEL XFERL SELBDL 0 logic_rows vhigh={vddd} expose1={expose}

* rows 0 and 1 take the photocurrents ipa and ipb
.param ipa=0 ipb=0 expose=25
Xpd0 PD0 0 photodiode iph={ipa}
Xpd1 PD1 0 photodiode iph={ipb}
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

* next stage, as in the linearity bench
Vns VNS 0 {vdd}
Xns IOUT VNS next_stage

* tolerances of the linearity bench but for the charge
* The charge tolerance is 1e-15 C, not 1e-16 C, to halve the time spent on the shifters' edges. The
* reads at tt moved by at most 0.6 nA.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-15 vntol=1e-6 itl1=500 itl4=100
.save i(Vns) v(PD1)
* The control section, one run for each pair of photocurrents, is added by scripts/model.py.
