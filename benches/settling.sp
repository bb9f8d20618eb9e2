navpix row settling against a slow read
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice

* timing: clock of the sample phase, clock of the reset phase, start of the read
.param ts=100n tr=100n t0=3u ilight=10n
.param tsample={t0 + 8*ts}
.param tend={t0 + 8*ts + 12*tr}
.param tstrobe={t0 + 8*ts + 11*tr}

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* row 0 read, the other rows deselected and in reset
Xc VDD 0 VRST VREF IOUT COL COL VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELB0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ RST0 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ SAMPLE SAMPLEB XFER SELBD
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias

* row 0 after the timing table, starting in the reset state, its reset held from clock 9 to the end
* Each line is a VDD-level source with the level shifter's 12 ns edge behind its 6 kohm pull-down
* resistance, both from the level_shifter bench at typical.
.param h={vdd} e=15n rout=6k
Vselb SELBA 0 PWL(0 {h} {t0} {h} {t0+e} 0 {tend} 0 {tend+e} {h})
Vrst RSTA 0 PWL(0 {h} 1u {h} {1u+e} 0 {tsample+tr} 0 {tsample+tr+e} {h})
Vselbd SELBDA 0 PWL(0 0 {t0} 0 {t0+e} {h} {tend} {h} {tend+e} 0)
Vsample SAMPLEA 0 PWL(0 {h} {tsample} {h} {tsample+e} 0)
Vsampleb SAMPLEBA 0 PWL(0 0 {tsample} 0 {tsample+e} {h})
Vxfer XFERA 0 PWL(0 0 {tsample} 0 {tsample+e} {h} {tend} {h} {tend+e} 0)
Voff OFFA 0 {h}
Rselb SELBA SELB0 {rout}
Rrst RSTA RST0 {rout}
Rsample SAMPLEA SAMPLE {rout}
Rsampleb SAMPLEBA SAMPLEB {rout}
Rxfer XFERA XFER {rout}
Rselbd SELBDA SELBD {rout}
Roff OFFA OFF {rout}

* light before the read and none during it; the other rows stay deselected
Xpd0 PD0 0 photodiode
Ilight PD0 0 PWL(0 0 1.5u 0 {1.5u+1n} {ilight} 2u {ilight} {2u+1n} 0)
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

* next stage on its own 3.7 V supply
Vns VNS 0 3.7
Xns IOUT VNS next_stage

* The held memory gate floats, so tolerances are those of the linearity bench.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.save i(Vns)
.control
* 2 us row
tran 5n 5.2u 0 50n
meas tran i_fast find i(Vns) at=4.9u
set i_fast = $&i_fast

* fast sample, slow reset phase
alterparam tr=1u
reset
tran 5n 15.8u 0 50n
meas tran i_slow_reset find i(Vns) at=14.8u
set i_slow_reset = $&i_slow_reset

* slow read, settled
alterparam ts=1u
reset
tran 5n 23u 0 50n
meas tran i_settled find i(Vns) at=22u
set i_settled = $&i_settled

* slow dark read, for the full-scale swing
alterparam ilight=0
reset
tran 5n 23u 0 50n
meas tran i_dark find i(Vns) at=22u

let fullscale = abs($i_settled - i_dark)
let error_signal_pct = 100*abs($i_slow_reset - $i_settled)/fullscale
let error_reset_pct = 100*abs($i_fast - $i_slow_reset)/fullscale
let error_pct = (error_signal_pct + error_reset_pct + abs(error_signal_pct - error_reset_pct))/2
let fullscale_ua = fullscale*1e6
echo "fullscale_ua = $&fullscale_ua"
echo "error_signal_pct = $&error_signal_pct"
echo "error_reset_pct = $&error_reset_pct"
echo "error_pct = $&error_pct"
.endc
.end
