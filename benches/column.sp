navpix whole column with its sequencer
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/sequencer_drive.spice
.include $ROOT/benches/include/column_sequenced.spice

* row 0 sees dark, 50 pA, 100 pA and dark frames; each step falls inside its reset pulse
Xpd0 PD0 0 photodiode
Ilight PD0 0 PWL(0 0 51.5u 0 {51.5u+1n} 50p 101.5u 50p {101.5u+1n} 100p 151.5u 100p {151.5u+1n} 0)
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

* next stage: IOUT near 2.6 V in the dark
Vns VNS 0 {vdd + 1.6}
Xns IOUT VNS next_stage

* sense nodes start at the reset level, as they are until START
.ic v(PD0)=1.1 v(PD1)=1.1 v(PD2)=1.1 v(PD3)=1.1 v(PD4)=1.1 v(PD5)=1.1 v(PD6)=1.1 v(PD7)=1.1 v(PD8)=1.1 v(PD9)=1.1 v(PD10)=1.1 v(PD11)=1.1 v(PD12)=1.1 v(PD13)=1.1 v(PD14)=1.1 v(PD15)=1.1
* Steps are held to 5 ns and Newton gets more iterations: a long step into the edges of
* many switches at once ended in 'timestep too small'. reltol is 1e-3 here, which halves
* the run time; the reads need 0.1% at most.
.options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-15 vntol=1e-5 itl1=500 itl4=100
.save i(Vns) i(Vdd) i(Vdddcol) v(STROBE) v(VALID) v(IOUT) v(VDD) v(xcol.xcore.tail) v(PD0)
.tran 5n 203u
.control
run

* row 0 is read at the first STROBE of every frame (16 rows a frame)
meas tran t1 when v(STROBE)=0.6 fall=17
meas tran t2 when v(STROBE)=0.6 fall=33
meas tran t3 when v(STROBE)=0.6 fall=49
meas tran t4 when v(STROBE)=0.6 fall=65
meas tran i1 find i(Vns) at=$&t1
meas tran i2 find i(Vns) at=$&t2
meas tran i3 find i(Vns) at=$&t3
meas tran i4 find i(Vns) at=$&t4
let t3_hold = t3 + 50n
meas tran i3_hold find i(Vns) at=$&t3_hold
meas tran valid1 find v(VALID) at=$&t1
meas tran v_iout_dark find v(IOUT) at=$&t1
meas tran v_iout_bright find v(IOUT) at=$&t3

* supply over the row slot of the 50 pA read
let t2_start = t2 - 1.9u
let t2_end = t2 + 0.1u
meas tran vdd_avg avg i(Vdd) from=$&t2_start to=$&t2_end
meas tran vddd_avg avg i(Vdddcol) from=$&t2_start to=$&t2_end

* least voltage across the tail during the 100 pA read
let tail_headroom = v(VDD) - v(xcol.xcore.tail)
let t3_start = t3 - 1.9u
meas tran tail_min_v min tail_headroom from=$&t3_start to=$&t3

* reads, as current sunk from the next stage
let dark_ua = -i1*1e6
let read50_ua = -i2*1e6
let read100_ua = -i3*1e6
let lag_ua = -i4*1e6
let swing_ua = read100_ua - dark_ua
let lag_pct = 100*(lag_ua - dark_ua)/swing_ua
let hold_error_pct = 100*(i3_hold - i3)/(i3 - i1)
let supply_ua = (abs(vdd_avg) + abs(vddd_avg))*1e6
let read_ok = (dark_ua lt read50_ua) * (read50_ua lt read100_ua) * (valid1 gt 0.6)
echo "dark_ua = $&dark_ua"
echo "read50_ua = $&read50_ua"
echo "read100_ua = $&read100_ua"
echo "lag_read_ua = $&lag_ua"
echo "lag_pct = $&lag_pct"
echo "hold_error_pct = $&hold_error_pct"
echo "swing_ua = $&swing_ua"
echo "supply_ua = $&supply_ua"
echo "tail_min_v = $&tail_min_v"
echo "iout_dark_v = $&v_iout_dark"
echo "iout_bright_v = $&v_iout_bright"
echo "read_ok = $&read_ok"
.endc
.end
