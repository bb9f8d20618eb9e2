navpix model block run: step of the sense node as its row is selected
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/logic_rows.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* row 0 released, lit to a level and selected in its sampling phase; the other rows held in reset
Xcol VDD 0 VDDD IBIAS VRST VREF IOUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELBL0 HIGHL RSTL0 HIGHL HIGHL 0 SELBDL
+ column_rows vhigh={vdd}
Vhighl HIGHL 0 {vddd}
Xpd0 PD0 0 photodiode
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

* release at 0.2 us with the idle pixel selected, light from 0.3 to 1.3 us, select at 1.5 us
* Each 1.7 nA takes about 0.145 V off 11.7 fF, so the levels run from the released node to near 0 V.
.param light=0
Ilight PD0 0 PWL(0 0 0.3u 0 {0.3u + 1n} {light} 1.3u {light} {1.3u + 1n} 0)

* logic lines on VDDD with 1 ns edges, into the level shifters
.param h={vddd} e=1n
Vrst0 RSTL0 0 PWL(0 {h} 0.2u {h} {0.2u + e} 0)
Vselb0 SELBL0 0 PWL(0 {h} 1.5u {h} {1.5u + e} 0)
Vselbd SELBDL 0 PWL(0 0 1.5u 0 {1.5u + e} {h})

* next stage
Vns VNS 0 {vdd}
Xns IOUT VNS next_stage

* charge tolerance as in the transistor reads
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-15 vntol=1e-6 itl1=500 itl4=100
.save v(PD0)
.control
* sense node 20 ns before the select and 150 ns after it
foreach light 0 1.7n 3.4n 5.1n 6.8n 8.5n 10.2n 11.9n
alterparam light = $light
reset
tran 2n 1.7u 0 10n
meas tran before find v(PD0) at=1.48u
meas tran after find v(PD0) at=1.65u
echo "select $light $&before $&after"
end
.endc
.end
