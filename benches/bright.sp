navpix bright light beside a dark row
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

Xdrive SELB0 SELB1 RST0 RST1 SAMPLE SAMPLEB XFER SELBD OFF ON 0 core_rows vhigh={vdd}

* row 0 dark, row 1 lit from 100 pA to 1 uA, one light a run
.param ilit=100p
Xpd0 PD0 0 photodiode
Xpd1 PD1 0 photodiode iph={ilit}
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

* next stage on its own 3.7 V supply, as in the column bench: at the largest read, about 27 uA at
* ss_cold, IOUT sits near the low end of its 1.4 to 2.6 V window (on VDD it fell to 0.72 V there)
Vns VNS 0 3.7
Xns IOUT VNS next_stage

* The held memory gate floats, so tolerances are those of the linearity bench.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.tran 5n 57u 0 50n
.save i(Vns) v(PD1) v(IOUT)
.control
set reads = ( )
foreach light 100p 300p 1n 3n 10n 30n 100n 300n 1u
alterparam ilit = $light
reset
run
meas tran dark_read find i(Vns) at=54.45u
meas tran lit_read find i(Vns) at=56.45u
meas tran sense_floor_v min v(PD1) from=52u to=56.45u
meas tran iout_lit_v find v(IOUT) at=56.45u
let dark_ua = -dark_read*1e6
let lit_ua = -lit_read*1e6
echo "light $light: dark $&dark_ua uA, lit $&lit_ua uA, sense node floor $&sense_floor_v V, IOUT $&iout_lit_v V"
set reads = ( $reads $&lit_ua )
end

* every brighter read against the 100 pA read
setplot new
compose lit values $reads
compose photocurrent values 100e-12 300e-12 1e-9 3e-9 10e-9 30e-9 100e-9 300e-9 1e-6
let iout = lit*1e-6
setscale photocurrent
set wr_singlescale
set wr_vecnames
wrdata bright.txt iout
let read100_ua = lit[0]
let read1u_ua = lit[8]
let read_max_ua = vecmax(lit)
let brighter = lit[1,8]
let bright_margin_ua = vecmin(brighter) - read100_ua
echo "read100_ua = $&read100_ua"
echo "read1u_ua = $&read1u_ua"
echo "read_max_ua = $&read_max_ua"
echo "bright_margin_ua = $&bright_margin_ua"
.endc
.end
