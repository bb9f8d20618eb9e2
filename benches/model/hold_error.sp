navpix model block run: held-current error of the sample-and-hold
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice

* supplies, and the cascode biases and J gate line from the bias block
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias

* block, with its output joined to COL through an ammeter as in the column
.param isample=22u topen=1.8u e=15n rout=6k
Xdut COL MEM SAMPLE SAMPLEB VCN 0 sample_hold
Vmem COL MEM 0

* output mirror with its pedestal and next stage, which takes COL when XFER closes
Xdelay XFER XFERD VDDD 0 xfer_delay
Xout COL XFERD IOUT VCNO VJ VDD 0 output_mirror
Vns VNS 0 {vdd}
Xns IOUT VNS next_stage

* column output: the sampled current behind 2 Mohm and 30 fF
Icol 0 COL {isample}
Rcol COL VRD 2Meg
Ccol COL 0 30f
Vrd VRD 0 1.0

* SAMPLE opens and XFER closes on one edge, each through the level shifter's 6 kohm and 12 ns edge
* and XFER through the column's delay, so the held current sees the step of COL to the output
* mirror's voltage as it does in the column, as well as the switch's own charge.
Vsample SAMPLEA 0 PWL(0 {vdd} {topen} {vdd} {topen + e} 0)
Vsampleb SAMPLEBA 0 PWL(0 0 {topen} 0 {topen + e} {vdd})
Vxfer XFERA 0 PWL(0 0 {topen} 0 {topen + e} {vdd})
Rsample SAMPLEA SAMPLE {rout}
Rsampleb SAMPLEBA SAMPLEB {rout}
Rxfer XFERA XFER {rout}

* The held memory gate floats, so tolerances are those of the linearity bench.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.control
* sampled COL voltage, then the held current and COL 1.1 us after the edge, as at STROBE
* The currents run from what a pixel at its floor leaves to what a dark pixel gives.
foreach current 4u 9u 14u 19u 24u 29u
alterparam isample = $current
reset
tran 1n 2.95u 0 5n
meas tran vsampled find v(COL) at=1.79u
meas tran iheld find i(Vmem) at=2.9u
meas tran vheld find v(COL) at=2.9u
echo "held $current $&vsampled $&iheld $&vheld"
end
.endc
.end
