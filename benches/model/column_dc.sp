navpix model block run: column sources and memory at forced sense-node and COL voltages
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* row 0 selected with its sense node forced, the other rows held in reset
* SAMPLE is closed, so the memory gate follows the forced COL, and its drain side MEM is forced apart.
Xc VDD 0 VRST VREF IOUT COL MEM VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ 0 HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ 0 HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ HIGH 0 0 HIGH
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias
Vhigh HIGH 0 {vdd}
Vpd PD0 0 0.85
Vcol COL 0 1.05
Vmem MEM 0 1.05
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

* next stage
Vns VNS 0 {vdd}
Xns IOUT VNS next_stage

.options method=gear reltol=1e-5 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames

* current that the column sources into COL, against the sense node and COL
* The sense node reaches below the floor of a pixel at 1 uA. The sweeps start from a dark sense node
* and a high COL. From a bright node and a low COL the operating point at ss_hot failed in gmin and
* source stepping.
dc Vpd 1.2 -0.8 -0.0125 Vcol 1.25 0.55 -0.05
let isource = i(Vcol)
wrdata column_source.txt v(PD0) v(COL) isource

* current that the memory sinks, against its gate (COL) and its drain side (MEM)
* The gate reaches down to where the memory holds the little current that a pixel at its floor leaves.
dc Vmem 0.5 1.3 0.05 Vcol 0.45 1.15 0.01
let imemory = -i(Vmem)
wrdata column_memory.txt v(COL) v(MEM) imemory
.endc
.end
