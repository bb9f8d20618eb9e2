navpix model block run: sense-node floor of a lit pixel
.include $ROOT/benches/include/fixture.spice

* supplies and references
Vdd VDD 0 {vdd}
Xref IBIAS VRST VREF 0 references

* pixel 0 deselected with its reset gate behind the level shifter's 6 kohm, the others held in reset
Xpix PD0 PD1 PD2 PD3 RSTL HIGH HIGH HIGH HIGH HIGH HIGH HIGH VRST TAIL COLD 0 pixel4
Vhigh HIGH 0 {vdd}
.param held=0
Vrstl RSTLA 0 {held * vdd}
Rrstl RSTLA RSTL 6k
Vtail TAIL 0 {vdd - 0.8}
Vcold COLD 0 0.9

* pixel 0 lit by Ilit beside its photodiode
Xpd0 PD0 0 photodiode
Ilit PD0 0 100p
Xpd1 PD1 0 photodiode
Xpd2 PD2 0 photodiode
Xpd3 PD3 0 photodiode

.options reltol=1e-6 abstol=1e-15
.control
* sense node where the reset device's junction and channel carry the light, 100 pA to 1 uA
foreach light 100p 150p 220p 330p 470p 680p 1n 2.2n 4.7n 10n 22n 47n 100n 220n 470n 1u
alter Ilit dc = $light
op
echo "floor $light $&v(PD0)"
end

* sense node held in reset, which the light pulls below VRST through the switch
alterparam held = 1
reset
foreach light 0 250n 500n 750n 1u
alter Ilit dc = $light
op
echo "reset $light $&v(PD0)"
end
.endc
.end
