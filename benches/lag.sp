navpix image lag after a bright frame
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

Xdrive SELB0 SELB1 RST0 RST1 SAMPLE SAMPLEB XFER SELBD OFF ON 0 core_rows vhigh={vdd} expose1=24

* flash on row 1 between its first release and its shutter reset 24 slots ahead of its frame 1 read
* 3.1 nA for 1.6 us is 5 fC, the charge of a 100 pA frame, so row 1 enters the shutter reset as
* after a full-scale frame. The shutter is the shortest reset that a pixel sees, three clocks.
* Row 0 is dark in the first run and at 100 pA in the second, for the swing.
.param flash=3.1n ipa=0
Xpd0 PD0 0 photodiode iph={ipa}
Xpd1 PD1 0 photodiode
Iflash PD1 0 PWL(0 0 5.8u 0 {5.8u+1n} {flash} 7.4u {flash} {7.4u+1n} 0)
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

* next stage on its own 3.7 V supply, as in the column bench
Vns VNS 0 3.7
Xns IOUT VNS next_stage

* The held memory gate floats, so tolerances are those of the linearity bench.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.save i(Vns) v(PD1)
.control
* flashed row 1 and dark row 0, both read dark in frame 1
tran 5n 57u 0 50n
meas tran flash_top_v find v(PD1) at=5.8u
meas tran flash_low_v find v(PD1) at=7.4u
let flash_drop_v = flash_top_v - flash_low_v
meas tran dark_read find i(Vns) at=54.45u
meas tran lag_read find i(Vns) at=56.45u
set lag_read = $&lag_read
set dark_read = $&dark_read
set flash_drop_v = $&flash_drop_v

* the same shutter with no flash, and row 0 at full scale
alterparam flash = 0
alterparam ipa = 100p
reset
tran 5n 57u 0 50n
meas tran bright_read find i(Vns) at=54.45u
meas tran clean_read find i(Vns) at=56.45u

* reads, as current sunk from the next stage
let swing_ua = ($dark_read - bright_read)*1e6
let lag_ua = (clean_read - $lag_read)*1e6
let lag_pct = 100*lag_ua/swing_ua
let lag_abs_pct = abs(lag_pct)
echo "flash_drop_v = $flash_drop_v"
echo "swing_ua = $&swing_ua"
echo "lag_ua = $&lag_ua"
echo "lag_pct = $&lag_pct"
echo "lag_abs_pct = $&lag_abs_pct"
.endc
.end
