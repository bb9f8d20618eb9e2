navpix signal path swing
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

* row 0 dark and row 1 at 100 pA, both read in frame 1
Xpd0 PD0 0 photodiode
Xpd1 PD1 0 photodiode iph=100p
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
.save i(Vns)
.tran 5n 57u 0 50n
.control
run
meas tran dark_read find i(Vns) at=54.45u
meas tran bright_read find i(Vns) at=56.45u

* reads, as current sunk from the next stage
let dark_ua = -dark_read*1e6
let bright_ua = -bright_read*1e6
let swing_ua = bright_ua - dark_ua
echo "dark_ua = $&dark_ua"
echo "bright_ua = $&bright_ua"
echo "swing_ua = $&swing_ua"
.endc
.end
