navpix whole column with its sequencer
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/sequencer_logic.spice
.include $ROOT/benches/include/column_sequenced.spice

* rows 0, 1 and 2 read dark, 50 pA and 100 pA in frame 1, the first valid frame, beside row 3 at 1 uA
* Each light is constant, so every read slot sees the light that its pixel integrated.
Xpd0 PD0 0 photodiode
Xpd1 PD1 0 photodiode iph=50p
Xpd2 PD2 0 photodiode iph=100p
Xpd3 PD3 0 photodiode iph=1u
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

* next stage on its own 3.7 V supply: IOUT stays inside 1.4 to 2.6 V at every corner
Vns VNS 0 3.7
Xns IOUT VNS next_stage

* Steps are held to the sequencer's 10 ns time unit. A rejected step may take SPICE back by at most one
* unit, and a 25 ns step rejected after a clock edge voided a run with 'time reversal'.
* KLU factors this matrix in a fraction of SPARSE's time. With SPARSE the pivot order that the
* operating point's gmin stepping left behind made each factorisation 27 times slower at ss_cold.
* Pivots are taken only within a tenth of their column's largest entry: at the default thousandth
* the solves lost accuracy and each time point took three times the Newton iterations.
.options klu pivrel=0.1 method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.save i(Vns) i(Vdd) i(Vdddcol) v(STROBE) v(VALID) v(IOUT) v(VDD)
+ v(xcol.xcore.tail) v(xcol.col) v(xcol.xcore.xamp.dr) v(xcol.xcore.xhold.md) v(xcol.xcore.xhold.g)
.tran 5n 58.6u 0 10n
.control
run

* operating point: the reset state
meas tran gate_t0_v find v(xcol.xcore.xhold.g) at=0
meas tran col_t0_v find v(xcol.col) at=0

* rows 0 to 2 are read at STROBE 17 to 19, the first three of frame 1
meas tran t1 when v(STROBE)=0.6 fall=17
meas tran t2 when v(STROBE)=0.6 fall=18
meas tran t3 when v(STROBE)=0.6 fall=19
meas tran i1 find i(Vns) at=$&t1
meas tran i2 find i(Vns) at=$&t2
meas tran i3 find i(Vns) at=$&t3
let t3_hold = t3 + 50n
meas tran i3_hold find i(Vns) at=$&t3_hold
meas tran valid1 find v(VALID) at=$&t1
meas tran iout_dark_v find v(IOUT) at=$&t1
meas tran iout_50pa_v find v(IOUT) at=$&t2
meas tran iout_bright_v find v(IOUT) at=$&t3

* supply over the row slot of the 50 pA read
let t2_start = t2 - 1.9u
let t2_end = t2 + 0.1u
meas tran vdd_avg avg i(Vdd) from=$&t2_start to=$&t2_end
meas tran vddd_avg avg i(Vdddcol) from=$&t2_start to=$&t2_end

* least voltage across the tail, M_ref's cascode and the memory cascode in the 100 pA row slot
let t3_start = t3 - 1.9u
let tail_v = v(VDD) - v(xcol.xcore.tail)
let cascode_ref_v = v(xcol.xcore.xamp.dr) - v(xcol.col)
let cascode_mem_v = v(xcol.col) - v(xcol.xcore.xhold.md)
meas tran tail_min_v min tail_v from=$&t3_start to=$&t3
meas tran cascode_ref_min_v min cascode_ref_v from=$&t3_start to=$&t3
meas tran cascode_mem_min_v min cascode_mem_v from=$&t3_start to=$&t3

* the same for the memory cascode from the end of the reset pulse to STROBE, while IOUT is read
* Between XFER closing and the reset pulse COL falls to the M_o diode's level, which the slot's least shows.
let t3_read = t3 - 0.85u
meas tran cascode_mem_read_min_v min cascode_mem_v from=$&t3_read to=$&t3

* reads, as current sunk from the next stage
let dark_ua = -i1*1e6
let read50_ua = -i2*1e6
let read100_ua = -i3*1e6
let swing_ua = read100_ua - dark_ua
let hold_error_pct = 100*(i3_hold - i3)/(i3 - i1)
let supply_ua = (abs(vdd_avg) + abs(vddd_avg))*1e6
let read_ok = (dark_ua lt read50_ua) * (read50_ua lt read100_ua) * (valid1 gt 0.6)
echo "dark_ua = $&dark_ua"
echo "read50_ua = $&read50_ua"
echo "read100_ua = $&read100_ua"
echo "hold_error_pct = $&hold_error_pct"
echo "swing_ua = $&swing_ua"
echo "supply_ua = $&supply_ua"
echo "iout_dark_v = $&iout_dark_v"
echo "iout_50pa_v = $&iout_50pa_v"
echo "iout_bright_v = $&iout_bright_v"
echo "gate_t0_v = $&gate_t0_v"
echo "col_t0_v = $&col_t0_v"
echo "tail_min_v = $&tail_min_v"
echo "cascode_ref_min_v = $&cascode_ref_min_v"
echo "cascode_mem_min_v = $&cascode_mem_min_v"
echo "cascode_mem_read_min_v = $&cascode_mem_read_min_v"
echo "read_ok = $&read_ok"
.endc
.end
