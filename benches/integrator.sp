navpix column in an integrator's deck
.include $ROOT/cells/column.spice

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}

* bias current, sunk by an NMOS mirror from a 5 uA reference
Iref VDD NREF 5u
XMref NREF NREF 0 0 sg13_hv_nmos w=4u l=4u ng=1
XMsink IBIAS NREF 0 0 sg13_hv_nmos w=4u l=4u ng=1

* reset level and pair reference
Vrst VRSTSRC 0 1.1
Rrst VRSTSRC VRST 1k
Vref VREFSRC 0 0.81
Rref VREFSRC VREF 10k

* next stage: cascoded PMOS input on its own supply
Vns VNS 0 3.7
XMna NA NA VNS VNS sg13_hv_pmos w=10u l=1u ng=1
XMnb IOUT IOUT NA NA sg13_hv_pmos w=10u l=1u ng=1

* photodiodes: junction capacitance and dark current, one pixel lit at 1 uA
Cpd0 PD0 0 10f
Cpd1 PD1 0 10f
Cpd2 PD2 0 10f
Cpd3 PD3 0 10f
Cpd4 PD4 0 10f
Cpd5 PD5 0 10f
Cpd6 PD6 0 10f
Cpd7 PD7 0 10f
Cpd8 PD8 0 10f
Cpd9 PD9 0 10f
Cpd10 PD10 0 10f
Cpd11 PD11 0 10f
Cpd12 PD12 0 10f
Cpd13 PD13 0 10f
Cpd14 PD14 0 10f
Cpd15 PD15 0 10f
Ipd0 PD0 0 1f
Ipd1 PD1 0 1f
Ipd2 PD2 0 1f
Ipd3 PD3 0 1u
Ipd4 PD4 0 1f
Ipd5 PD5 0 1f
Ipd6 PD6 0 1f
Ipd7 PD7 0 1f
Ipd8 PD8 0 1f
Ipd9 PD9 0 1f
Ipd10 PD10 0 1f
Ipd11 PD11 0 1f
Ipd12 PD12 0 1f
Ipd13 PD13 0 1f
Ipd14 PD14 0 1f
Ipd15 PD15 0 1f

* control lines from kit buffers, tied in the sequencer's reset state
* Rows are deselected and in reset and SAMPLE is closed, so those lines are high. XFER is open and
* the idle pixel is selected, so those two are low.
Xbselb0 SELBL0 VDDD VDDD 0 sg13g2_buf_1
Xbselb1 SELBL1 VDDD VDDD 0 sg13g2_buf_1
Xbselb2 SELBL2 VDDD VDDD 0 sg13g2_buf_1
Xbselb3 SELBL3 VDDD VDDD 0 sg13g2_buf_1
Xbselb4 SELBL4 VDDD VDDD 0 sg13g2_buf_1
Xbselb5 SELBL5 VDDD VDDD 0 sg13g2_buf_1
Xbselb6 SELBL6 VDDD VDDD 0 sg13g2_buf_1
Xbselb7 SELBL7 VDDD VDDD 0 sg13g2_buf_1
Xbselb8 SELBL8 VDDD VDDD 0 sg13g2_buf_1
Xbselb9 SELBL9 VDDD VDDD 0 sg13g2_buf_1
Xbselb10 SELBL10 VDDD VDDD 0 sg13g2_buf_1
Xbselb11 SELBL11 VDDD VDDD 0 sg13g2_buf_1
Xbselb12 SELBL12 VDDD VDDD 0 sg13g2_buf_1
Xbselb13 SELBL13 VDDD VDDD 0 sg13g2_buf_1
Xbselb14 SELBL14 VDDD VDDD 0 sg13g2_buf_1
Xbselb15 SELBL15 VDDD VDDD 0 sg13g2_buf_1
Xbrst0 RSTL0 VDDD VDDD 0 sg13g2_buf_1
Xbrst1 RSTL1 VDDD VDDD 0 sg13g2_buf_1
Xbrst2 RSTL2 VDDD VDDD 0 sg13g2_buf_1
Xbrst3 RSTL3 VDDD VDDD 0 sg13g2_buf_1
Xbrst4 RSTL4 VDDD VDDD 0 sg13g2_buf_1
Xbrst5 RSTL5 VDDD VDDD 0 sg13g2_buf_1
Xbrst6 RSTL6 VDDD VDDD 0 sg13g2_buf_1
Xbrst7 RSTL7 VDDD VDDD 0 sg13g2_buf_1
Xbrst8 RSTL8 VDDD VDDD 0 sg13g2_buf_1
Xbrst9 RSTL9 VDDD VDDD 0 sg13g2_buf_1
Xbrst10 RSTL10 VDDD VDDD 0 sg13g2_buf_1
Xbrst11 RSTL11 VDDD VDDD 0 sg13g2_buf_1
Xbrst12 RSTL12 VDDD VDDD 0 sg13g2_buf_1
Xbrst13 RSTL13 VDDD VDDD 0 sg13g2_buf_1
Xbrst14 RSTL14 VDDD VDDD 0 sg13g2_buf_1
Xbrst15 RSTL15 VDDD VDDD 0 sg13g2_buf_1
Xbsample SAMPLEL VDDD VDDD 0 sg13g2_buf_1
Xbxfer XFERL 0 VDDD 0 sg13g2_buf_1
Xbselbd SELBDL 0 VDDD 0 sg13g2_buf_1

* the column
Xcol VDD 0 VDDD IBIAS VRST VREF IOUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELBL0 SELBL1 SELBL2 SELBL3 SELBL4 SELBL5 SELBL6 SELBL7 SELBL8 SELBL9 SELBL10 SELBL11 SELBL12 SELBL13 SELBL14 SELBL15
+ RSTL0 RSTL1 RSTL2 RSTL3 RSTL4 RSTL5 RSTL6 RSTL7 RSTL8 RSTL9 RSTL10 RSTL11 RSTL12 RSTL13 RSTL14 RSTL15
+ SAMPLEL XFERL SELBDL
+ column

.control
op

* operating point
let vdd_v = v(VDD)
let gate_v = v(xcol.xcore.xhold.g)
let col_v = v(xcol.col)
let tail_v = v(xcol.xcore.tail)
let selb0_v = v(xcol.selb0)
let rst0_v = v(xcol.rst0)
let sample_v = v(xcol.sample)
let xfer_v = v(xcol.xfer)
let selbd_v = v(xcol.selbd)
let iout_v = v(IOUT)
let supply_ua = -i(Vdd)*1e6
print gate_v col_v tail_v selb0_v rst0_v sample_v xfer_v selbd_v iout_v supply_ua

* reset state: memory diode-connected inside its range, tail in saturation, every line at its rail
let in_range = (gate_v gt 0.7) * (gate_v lt 1.3) * (abs(col_v - gate_v) lt 0.01)
let tail_ok = (tail_v gt 1.9) * (tail_v lt vdd_v - 0.4)
let lines_high = (selb0_v gt 0.95*vdd_v) * (rst0_v gt 0.95*vdd_v) * (sample_v gt 0.95*vdd_v)
let lines_low = (xfer_v lt 0.05*vdd_v) * (selbd_v lt 0.05*vdd_v)
let reset_state = in_range * tail_ok * lines_high * lines_low
print reset_state
.endc
.end
