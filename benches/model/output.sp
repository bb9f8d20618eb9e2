navpix model block run: output mirror and pedestal
.include $ROOT/benches/include/fixture.spice

* supplies and the pedestal and cascode bias from the bias block
Vdd VDD 0 {vdd}
Xref IBIAS VRST VREF 0 references
Xbias IBIAS TAIL JOUT PED VCP VCN VCNO VMID VDD 0 bias
Vtail TAIL 0 {vdd - 0.8}
Vj JOUT 0 1.05

* mirror with XFER closed, fed from COL, the pedestal joining its diode through an ammeter
Xout COL HIGH MO IOUT VCNO 0 output_mirror
Vhigh HIGH 0 {vdd}
Vped PED MO 0
Iin 0 COL 0

* next stage, as in the transistor reads
Vns VNS 0 {vdd}
Vmeas IOUT IOUTNS 0
Xns IOUTNS VNS next_stage

.options method=gear reltol=1e-5 abstol=1e-13
.control
* input current up to what the column gives for a pixel at its floor
dc Iin -1.8u 28u 0.2u
let iped = i(Vped)
let iout = -i(Vmeas)
set wr_singlescale
set wr_vecnames
wrdata output_mirror.txt v(COL) iped iout
.endc
.end
