* navpix pixel leakage at the operating point
.include $ROOT/tests/leakage/core.spice
.param vpd=1.07

* probe sense node held; row 0 is read and the other rows are held in reset
Vpd PDP 0 {vpd}
Vsb0 SB0 0 0
Vsb1 SB1 0 {vdd}
Vr0 R0 0 0
Vr1 R1 0 0
Vroff ROFF 0 {vdd}

.options sparse method=gear reltol=1e-4
.control
op

* current into each terminal of the probe's devices, fA
let rst_source_fa = 1e15*i(vrs)
let rst_drain_fa = 1e15*i(vrd)
let rst_gate_fa = 1e15*i(vrg)
let rst_body_fa = 1e15*i(vrb)
let input_gate_fa = 1e15*i(vig)
let leak_fa = rst_source_fa + input_gate_fa
echo "rst_source_fa = $&rst_source_fa"
echo "rst_drain_fa = $&rst_drain_fa"
echo "rst_gate_fa = $&rst_gate_fa"
echo "rst_body_fa = $&rst_body_fa"
echo "input_gate_fa = $&input_gate_fa"
echo "leak_fa = $&leak_fa"
.endc
.end
