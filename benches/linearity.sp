navpix linearity over nine photocurrents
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

* rows 0 and 1 take two photocurrents a run: the nine points from 0 to 100 pA
.param ipa=0 ipb=12.5p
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

* pair harness: a second pixel, amplifier and bias, with an ammeter on the pixel's drain
* The amplifier's J is held off with its gate line on VDD, so its own supply carries the tail alone.
Xhbias HIBIAS HVJ HVJC HVBP HVCP HVCN HVCNO HVMID VDD 0 bias
Ihbias HIBIAS 0 5u
Xhpix HPD HVRST HVRST HVRST 0 VDD VDD VDD 0 VDD VDD VDD HVRST HTAIL HCOLDP 0 pixel4
Vhcold HCOLDP HCOLD 0
Xhamp HTAIL HCOLD HCOL HVREF HVCP HVBP HVDD HVJC HVDD 0 column_amp
Vhvdd HVDD 0 {vdd}
Vhvrst HVRST 0 1.1
Vhvref HVREF 0 0.81
Vhcol HCOL 0 1.0
Vhpd HPD 0 0.81
* pixel current less half the tail, 1 V per uA
Bunbalance HUNBALANCE 0 V={(i(Vhcold) + i(Vhvdd)/2)*1e6}

* next stage: IOUT near 1.5 V at full scale, inside the low end of its window
Vns VNS 0 {vdd}
Xns IOUT VNS next_stage

* Tolerances are tight because the held memory gate floats: with abstol 0.1 nA the 10 pA read
* moved by 5 nA, and with these settings it stays within 0.5 nA of a reltol 1e-6 run.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.tran 5n 57u 0 50n
.save i(Vns) v(IOUT) v(PD0) v(HUNBALANCE)
.save @n.xc.xamp.xmrc.nsg13_hv_pmos[vds] @n.xc.xamp.xmrc.nsg13_hv_pmos[vdss]
.save @n.xc.xamp.xmref.nsg13_hv_pmos[vds] @n.xc.xamp.xmref.nsg13_hv_pmos[vgs] @n.xc.xamp.xmref.nsg13_hv_pmos[vth]
.control
* balance point: the sense-node voltage at which the pixel carries half the tail
dc Vhpd 0.6 1.1 5m
meas dc balance_v when v(HUNBALANCE)=0
let balance_offset_mv = (balance_v - 0.81)*1000
echo "balance_offset_mv = $&balance_offset_mv"

* reads at the end of clock 18 of rows 0 and 1 in frame 1, two photocurrents a run
set rc_list = ( )
set ref_list = ( )
alterparam ipa = 0
alterparam ipb = 12.5p
reset
run
let rc_margin = @n.xc.xamp.xmrc.nsg13_hv_pmos[vds] - @n.xc.xamp.xmrc.nsg13_hv_pmos[vdss]
let ref_margin = @n.xc.xamp.xmref.nsg13_hv_pmos[vds] - @n.xc.xamp.xmref.nsg13_hv_pmos[vgs] + @n.xc.xamp.xmref.nsg13_hv_pmos[vth]
meas tran ia find i(Vns) at=54.45u
meas tran ib find i(Vns) at=56.45u
foreach t 53.35u 54.45u 55.35u 56.45u
meas tran rc_at find rc_margin at=$t
meas tran ref_at find ref_margin at=$t
set rc_list = ( $rc_list $&rc_at )
set ref_list = ( $ref_list $&ref_at )
end
set ia0 = $&ia
set ib0 = $&ib
meas tran window_dark_v find v(PD0) at=53.35u
set window_dark = $&window_dark_v

alterparam ipa = 25p
alterparam ipb = 37.5p
reset
run
let rc_margin = @n.xc.xamp.xmrc.nsg13_hv_pmos[vds] - @n.xc.xamp.xmrc.nsg13_hv_pmos[vdss]
let ref_margin = @n.xc.xamp.xmref.nsg13_hv_pmos[vds] - @n.xc.xamp.xmref.nsg13_hv_pmos[vgs] + @n.xc.xamp.xmref.nsg13_hv_pmos[vth]
meas tran ia find i(Vns) at=54.45u
meas tran ib find i(Vns) at=56.45u
foreach t 53.35u 54.45u 55.35u 56.45u
meas tran rc_at find rc_margin at=$t
meas tran ref_at find ref_margin at=$t
set rc_list = ( $rc_list $&rc_at )
set ref_list = ( $ref_list $&ref_at )
end
set ia1 = $&ia
set ib1 = $&ib

alterparam ipa = 50p
alterparam ipb = 62.5p
reset
run
let rc_margin = @n.xc.xamp.xmrc.nsg13_hv_pmos[vds] - @n.xc.xamp.xmrc.nsg13_hv_pmos[vdss]
let ref_margin = @n.xc.xamp.xmref.nsg13_hv_pmos[vds] - @n.xc.xamp.xmref.nsg13_hv_pmos[vgs] + @n.xc.xamp.xmref.nsg13_hv_pmos[vth]
meas tran ia find i(Vns) at=54.45u
meas tran ib find i(Vns) at=56.45u
foreach t 53.35u 54.45u 55.35u 56.45u
meas tran rc_at find rc_margin at=$t
meas tran ref_at find ref_margin at=$t
set rc_list = ( $rc_list $&rc_at )
set ref_list = ( $ref_list $&ref_at )
end
set ia2 = $&ia
set ib2 = $&ib

alterparam ipa = 75p
alterparam ipb = 87.5p
reset
run
let rc_margin = @n.xc.xamp.xmrc.nsg13_hv_pmos[vds] - @n.xc.xamp.xmrc.nsg13_hv_pmos[vdss]
let ref_margin = @n.xc.xamp.xmref.nsg13_hv_pmos[vds] - @n.xc.xamp.xmref.nsg13_hv_pmos[vgs] + @n.xc.xamp.xmref.nsg13_hv_pmos[vth]
meas tran ia find i(Vns) at=54.45u
meas tran ib find i(Vns) at=56.45u
foreach t 53.35u 54.45u 55.35u 56.45u
meas tran rc_at find rc_margin at=$t
meas tran ref_at find ref_margin at=$t
set rc_list = ( $rc_list $&rc_at )
set ref_list = ( $ref_list $&ref_at )
end
set ia3 = $&ia
set ib3 = $&ib

alterparam ipa = 100p
alterparam ipb = 0
reset
run
let rc_margin = @n.xc.xamp.xmrc.nsg13_hv_pmos[vds] - @n.xc.xamp.xmrc.nsg13_hv_pmos[vdss]
let ref_margin = @n.xc.xamp.xmref.nsg13_hv_pmos[vds] - @n.xc.xamp.xmref.nsg13_hv_pmos[vgs] + @n.xc.xamp.xmref.nsg13_hv_pmos[vth]
meas tran ia find i(Vns) at=54.45u
meas tran ib find i(Vns) at=56.45u
foreach t 53.35u 54.45u
meas tran rc_at find rc_margin at=$t
meas tran ref_at find ref_margin at=$t
set rc_list = ( $rc_list $&rc_at )
set ref_list = ( $ref_list $&ref_at )
end
set ia4 = $&ia
set ib4 = $&ib

* sense-node window at the end of the signal sample, and IOUT at full scale
meas tran window_full_v find v(PD0) at=53.35u
meas tran iout_full_v find v(IOUT) at=54.45u
set window_full = $&window_full_v

* nine points for the endpoint fit
setplot new
let iph = vector(9)*12.5e-12
let iout = vector(9)
let iout[0] = -$ia0
let iout[1] = -$ib0
let iout[2] = -$ia1
let iout[3] = -$ib1
let iout[4] = -$ia2
let iout[5] = -$ib2
let iout[6] = -$ia3
let iout[7] = -$ib3
let iout[8] = -$ia4
setscale iph
set wr_singlescale
set wr_vecnames
wrdata linearity.txt iout

* saturation margins at the two samples of each read up to 100 pA
* XMrc: VSD less the model's VSD,sat. M_ref: VSD less VSG plus its threshold, so its drain below
* VREF plus its threshold. Row 1 of the last run is dark and is left out.
compose rc_margins values $rc_list
compose ref_margins values $ref_list
let xmrc_margin_v = vecmin(rc_margins)
let mref_margin_v = vecmin(ref_margins)
echo "xmrc_margin_v = $&xmrc_margin_v"
echo "mref_margin_v = $&mref_margin_v"

let window_mid_v = ($window_dark + $window_full)/2
echo "window_mid_v = $&window_mid_v"
.endc
.end
