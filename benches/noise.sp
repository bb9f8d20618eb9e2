navpix read noise from .noise
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* column with its memory output joined to COL
Xc VDD 0 VRST VREF IOUT COL COL VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP
+ OFFN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN
+ SAMPLE SAMPLEB XFER OFFP
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias

* row 0 selected, the other rows held in reset
Vsel SELSRC 0 0
Rsel SELSRC SEL 1k
Voffp OFFPSRC 0 {vdd}
Roffp OFFPSRC OFFP 1k
Voffn OFFN 0 0
Vonn ONNSRC 0 {vdd}
Ronn ONNSRC ONN 1k

* switch drive, sampling to start with
Vsa SASRC 0 {vdd}
Rsa SASRC SAMPLE 1k
Vsb SBSRC 0 0
Rsb SBSRC SAMPLEB 1k
Vx XSRC 0 0
Rx XSRC XFER 1k

* sense node of row 0 at the dark level, held through a noiseless resistor
Vpd0 PDSRC 0 dc 1.03 ac 1
Rpd0 PDSRC PD0 1m noisy=0
Iac 0 PD0 dc 0 ac 0
Xpd0 PD0 0 photodiode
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

* next stage, with the output current copied to a noiseless sense node
Vns VNS 0 4.5
Vmeas IOUT IOUTNS 0
Xns IOUTNS VNS next_stage
Hout ISENSE 0 Vmeas 1

* held memory gate, tied to its sampled voltage once the switch opens
* The tie must be stiff against the switch's junction leakage. Through 1e15 ohm
* the gate fell to 0.16 V at tt and M_o carried 26 uA instead of the pedestal.
* Through 1 Gohm the drawn block's gate at ss and 85 C settled at 0.01 to 0.95 V depending on the
* tie (the off switch's leakage from COL closes a loop through the memory and M_o), so the tie is
* 10 Mohm, which holds it within 1 mV. With the 3 pF its pole sits near 5 kHz, far below the
* double-sampling corner at 145 kHz.
Vhold HOLDSRC 0 0
Rhold HOLDSRC xc.xhold.g 10meg noisy=0

* dark current at this temperature, for its shot noise
Bdark DARK 0 V={1e-15*pow(2, (temper - 25)/8)}

.options sparse method=gear reltol=1e-4
.control
set sqrnoise
set wr_singlescale
set wr_vecnames

* sense-node capacitance from the impedance at 100 kHz
alter @rpd0[resistance] = 1e12
alter @iac[acmag] = 1
ac lin 1 100k 100k
let csense = 1/(2*pi*100e3*mag(v(PD0)))
set csense_value = $&csense
alter @rpd0[resistance] = 1e-3
alter @iac[acmag] = 0

* pixel leakage: what the sense node draws beyond the photodiode's dark current
* Read through 1 kohm, because one rounding step of the node voltage across the
* 1 mohm tie is already 0.2 pA. The input gate draws nothing in the kit's model,
* so the select state does not change this, and the reset device sees the same
* bias as during a frame.
alter @rpd0[resistance] = 1k
op
let pixel_leak = 1e15*(-i(vpd0) - v(DARK))
set pixel_leak_value = $&pixel_leak
alter @rpd0[resistance] = 1e-3

* sampling: memory gate voltage, and IOUT from the pedestal alone
op
set vgate_value = $&v(xc.xhold.g)
let iout_sample = -1e6*i(vmeas)
set iout_sample_value = $&iout_sample
set vdd_value = $&v(VDD)
set idark_value = $&v(DARK)
ac lin 1 10 10
let gain = mag(v(xc.xhold.g))
set gain_sample_value = $&gain
noise v(xc.xhold.g) vpd0 dec 20 10 10g 1
setplot previous
set sample_plot = $curplot


* holding: output current through the transfer switch
alter @vsa[dc] = 0
alter @vsb[dc] = $vdd_value
alter @vx[dc] = $vdd_value
alter @vhold[dc] = $vgate_value
op
let iout_hold = -1e6*i(vmeas)
set iout_hold_value = $&iout_hold
ac dec 20 10 10g
let gain = mag(v(ISENSE)[0])
set gain_hold_value = $&gain
let corner_gain = gain/sqrt(2)
let isense_mag = mag(v(ISENSE))
meas ac output_pole_hz when isense_mag=corner_gain fall=1
set output_pole_value = $&output_pole_hz
noise v(ISENSE) vpd0 dec 20 10 10g 1
setplot previous
set hold_plot = $curplot


* write every device's noise, per phase, for the post script to group by instance path
* A drawn block's extracted devices lose their names, so the groups cannot be named here.
set filetype=ascii
setplot $sample_plot
write spectrum_sample.raw
setplot $hold_plot
write spectrum_hold.raw

echo "csense_f = $csense_value"
echo "gain_sample_v_per_v = $gain_sample_value"
echo "gain_hold_a_per_v = $gain_hold_value"
echo "idark_a = $idark_value"
echo "output_pole_hz = $output_pole_value"
echo "iout_sample_ua = $iout_sample_value"
echo "iout_hold_ua = $iout_hold_value"
echo "pixel_leak_fa = $pixel_leak_value"
.endc
.end
