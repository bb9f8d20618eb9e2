navpix model block run: output mirror and pedestal
.include $ROOT/benches/include/fixture.spice

* supplies and the J gate line and cascode bias from the bias block
Vdd VDD 0 {vdd}
Xref IBIAS VRST VREF 0 references
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias

* mirror with XFER closed, fed from COL
* The mirror's own supply feeds its pedestal alone, so its current is the pedestal's.
Xout COL HIGH IOUT VCNO VJ VPED 0 output_mirror
Vhigh HIGH 0 {vdd}
Vped VPED 0 {vdd}
Iin 0 COL 0

* next stage, as in the transistor reads
Vns VNS 0 {vdd}
Vmeas IOUT IOUTNS 0
Xns IOUTNS VNS next_stage

.options method=gear reltol=1e-5 abstol=1e-13
.control
* input current up to what the column gives for a pixel at its floor
dc Iin -1.8u 28u 0.2u
let iped = -i(Vped)
let iout = -i(Vmeas)
set wr_singlescale
set wr_vecnames
wrdata output_mirror.txt v(COL) iped iout
.endc
.end
