* navpix deselected pixel over a frame
.include $ROOT/tests/leakage/core.spice
.param t0=1u tf=50u edge=5n busy=0 quiet=0.1u kick=0

* Row 1 (PD1 in pixel4 and the probe pixel together) is selected at t0, reset,
* deselected 2 us later and selected again a frame later. The other rows are
* released from reset at 0.5 us and stay deselected, unless busy=1 reads row 0
* through the frame, ending quiet before row 1, so that COLD is driven. kick pulls charge from the probe's
* floating source node in mid-frame.
Vr1 R1SRC 0 PWL(0 {vdd} 0.5u {vdd} {0.5u+edge} 0 {t0+0.9u} 0 {t0+0.9u+edge} {vdd} {t0+1u} {vdd} {t0+1u+edge} 0)
Rr1 R1SRC R1 1k
Vsb1 SB1SRC 0 PWL(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+2u} 0 {t0+2u+edge} {vdd} {t0+tf} {vdd} {t0+tf+edge} 0)
Rsb1 SB1SRC SB1 1k
Vroff ROFFSRC 0 PWL(0 {vdd} 0.5u {vdd} {0.5u+edge} 0)
Rroff ROFFSRC ROFF 1k
Vr0 R0 ROFF 0
Vsb0 SB0SRC 0 PWL(0 {vdd} {t0+2.1u} {vdd} {t0+2.1u+edge} {vdd*(1-busy)} {t0+tf-quiet} {vdd*(1-busy)} {t0+tf-quiet+edge} {vdd})
Rsb0 SB0SRC SB0 1k
Ikick SP 0 PWL(0 0 20u 0 {20u+edge} {kick} {20u+20n} {kick} {20u+20n+edge} 0)

.options sparse method=gear reltol=1e-4
.save v(pd1) v(pdp) v(cold) v(sp) i(vrs) i(vig)
.control
tran 5n 53u

* the reset sample's moment, 1.9 us after selection, and the same moment a frame later
meas tran pd1_reset find v(pd1) at=2.9u
meas tran pdp_reset find v(pdp) at=2.9u
meas tran pd1_read find v(pd1) at=52.9u
meas tran pdp_read find v(pdp) at=52.9u
* the signal sample's moment, 0.8 us after selection
meas tran pd1_signal find v(pd1) at=51.8u
meas tran pdp_signal find v(pdp) at=51.8u
* just before selection
meas tran pd1_deselected find v(pd1) at=50.9u
meas tran pdp_deselected find v(pdp) at=50.9u
meas tran cold_deselected find v(cold) at=50.9u
meas tran source_deselected find v(sp) at=50.9u
meas tran source_rst avg i(vrs) from=4u to=50.9u
meas tran source_gate avg i(vig) from=4u to=50.9u

let droop_read_mv = 1e3*(pd1_reset - pd1_read)
let droop_read_probe_mv = 1e3*(pdp_reset - pdp_read)
let droop_signal_mv = 1e3*(pd1_reset - pd1_signal)
let droop_signal_probe_mv = 1e3*(pdp_reset - pdp_signal)
let droop_deselected_mv = 1e3*(pd1_reset - pd1_deselected)
let droop_deselected_probe_mv = 1e3*(pdp_reset - pdp_deselected)
let ammeter_fa = 1e15*(source_rst + source_gate)
echo "droop_read_mv = $&droop_read_mv"
echo "droop_read_probe_mv = $&droop_read_probe_mv"
echo "droop_signal_mv = $&droop_signal_mv"
echo "droop_signal_probe_mv = $&droop_signal_probe_mv"
echo "droop_deselected_mv = $&droop_deselected_mv"
echo "droop_deselected_probe_mv = $&droop_deselected_probe_mv"
echo "ammeter_fa = $&ammeter_fa"
echo "cold_deselected_v = $&cold_deselected"
echo "source_deselected_v = $&source_deselected"
.endc
.end
