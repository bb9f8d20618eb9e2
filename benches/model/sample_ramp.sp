navpix model block run: sampling lag behind a falling sense node
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* row 0 selected with its sense node driven, the other rows held in reset
* The memory joins COL through an ammeter, so its current is read while it samples and while it holds.
Xc VDD 0 VRST VREF IOUT COL MEM VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ 0 HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ 0 HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ SAMPLE SAMPLEB XFER HIGH
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias
Vhigh HIGH 0 {vdd}
Vmem COL MEM 0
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

* sense node falling at rate until SAMPLE opens at tfall, then still
* 0.28 V/us to 0.62 V is the full-scale read at EXPOSE 1 (3.1 nA on 11 fF); rate 0 holds it at 0.62 V.
.param rate=0.28meg vend=0.62 tfall=1u
Vpd PD0 0 PWL(0 {vend + rate*tfall} {tfall} {vend} {tfall + 2u} {vend})

* SAMPLE opens and XFER closes on one edge, with the level shifter's edges and 6 kohm as in core_rows
.param h={vdd} ef={3n/0.8} er={9n/0.8} erb={35n/0.8} dr=3.5n rout=6k
Vsample SAMPLEA 0 PWL(0 {h} {tfall} {h} {tfall + ef} 0)
Vsampleb SAMPLEBA 0 PWL(0 0 {tfall + dr} 0 {tfall + dr + erb} {h})
Vxfer XFERA 0 PWL(0 0 {tfall + dr} 0 {tfall + dr + erb} {h})
Rsample SAMPLEA SAMPLE {rout}
Rsampleb SAMPLEBA SAMPLEB {rout}
Rxfer XFERA XFER {rout}

* next stage
Vns VNS 0 {vdd}
Xns IOUT VNS next_stage

* The held memory gate floats, so tolerances are those of the linearity bench.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.save i(Vmem)
.control
* memory current 150 and 50 ns before SAMPLE opens, and held 1.1 us after, as at STROBE
foreach rate 0.28meg 0
alterparam rate = $rate
reset
tran 1n 2.2u 0 2n
meas tran early find i(Vmem) at=0.85u
meas tran late find i(Vmem) at=0.95u
meas tran held find i(Vmem) at=2.1u
echo "ramp $rate $&early $&late $&held"
end
.endc
.end
