navpix fixed-pattern read at 10 pA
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

* Tolerances are tight because the held memory gate floats: with abstol 0.1 nA the 10 pA read
* moved by 5 nA, and with these settings it stays within 0.5 nA of a reltol 1e-6 run.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.tran 5n 57u 0 50n
.control
run

* reads at the end of clock 18 of rows 0 and 1 in frame 1
meas tran i0 find i(Vns) at=54.45u
meas tran i1 find i(Vns) at=56.45u
let read10_ua = -i0*1e6
let dark_ua = -i1*1e6
echo "read10_ua = $&read10_ua"
echo "dark_ua = $&dark_ua"

* pedestal alone, before the first row
* In the reset state XFER is open, so M_o carries only the pedestal and IOUT is its copy. Double
* sampling does not remove this current, so its sigma is the share of the pedestal chain and of the
* output mirror's offset on it in the reads above.
meas tran iped find i(Vns) at=0.5u
let pedestal_ua = -iped*1e6
echo "pedestal_ua = $&pedestal_ua"
.endc
.end
