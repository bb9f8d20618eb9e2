navpix exposure settings and reset release
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/core_rows.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* rows 0 and 1 read after the timing table, the rest held in reset
Xc VDD 0 VRST VREF IOUT COL COL VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELB0 SELB1 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ RST0 RST1 ON ON ON ON ON ON ON ON ON ON ON ON ON ON
+ SAMPLE SAMPLEB XFER SELBD
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias

* row 1 integrates for expose slots: its shutter lies in an idle slot at 24 and 10, and in row 0's
* read slot at 1, while row 0 is lit
.param expose=25 ipa=100p ipb=0
Xdrive SELB0 SELB1 RST0 RST1 SAMPLE SAMPLEB XFER SELBD OFF ON 0 core_rows vhigh={vdd} expose1={expose}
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

* die temperature, for the photodiode's dark current
Btemp TEMPC 0 V=temper

* next stage on its own 3.7 V supply, as in the column bench, so IOUT stays inside its window
Vns VNS 0 3.7
Xns IOUT VNS next_stage

* The held memory gate floats, so tolerances are those of the linearity bench.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.tran 5n 57u 0 50n
.save i(Vns) v(PD1) v(TEMPC)
.control
* dark row 1 at four settings, row 0 at 100 pA beside it
set darks = ( )
foreach setting 25 24 10 1
alterparam expose = $setting
reset
run
meas tran lit_read find i(Vns) at=54.45u
meas tran dark_read find i(Vns) at=56.45u
let lit_ua = -lit_read*1e6
let dark_ua = -dark_read*1e6
echo "expose $setting: row 1 dark $&dark_ua uA, row 0 at 100 pA $&lit_ua uA"
set darks = ( $darks $&dark_ua )
end
meas tran temp_c find v(TEMPC) at=1u
set temp_c = $&temp_c

* row 1 at 100 pA for the whole frame
alterparam expose = 25
alterparam ipa = 0
alterparam ipb = 100p
reset
run
meas tran full_read find i(Vns) at=56.45u
set full_ua = $&full_read

* row 1 at two slots, lit to gather the same charge: 20 x 25 - 4 against 20 x 2 - 4 clocks
alterparam expose = 2
alterparam ipb = 1.3777778n
reset
run
meas tran short_read find i(Vns) at=56.45u
set short_ua = $&short_read

* spread of the dark level, and the short exposure against the whole frame
setplot new
compose dark_levels values $darks
let dark25_ua = dark_levels[0]
let full_ua = -$full_ua*1e6
let short_ua = -$short_ua*1e6
let swing_ua = full_ua - dark25_ua
let dark_spread_ua = vecmax(dark_levels) - vecmin(dark_levels)

* take out the photodiode's dark current, which integrates with the exposure like light
* Full scale is 100 pA over 496 clocks, and the settings integrate for 20 x E - 4 clocks.
let settings = vector(4)
let settings[0] = 25
let settings[1] = 24
let settings[2] = 10
let settings[3] = 1
let idark = 1e-15*2^(($temp_c - 25)/8)
let dark_signal_ua = swing_ua*idark*(20*settings - 4)/(100e-12*496)
let released = dark_levels - dark_signal_ua
let release_spread_ua = vecmax(released) - vecmin(released)
let expose2_error_pct = 100*abs(short_ua - full_ua)/swing_ua
echo "dark25_ua = $&dark25_ua"
echo "full_ua = $&full_ua"
echo "short_ua = $&short_ua"
echo "swing_ua = $&swing_ua"
echo "dark_spread_ua = $&dark_spread_ua"
echo "release_spread_ua = $&release_spread_ua"
echo "expose2_error_pct = $&expose2_error_pct"
.endc
.end
