device stress case run by ngspice
* Stand-ins for the kit's MOS, so that the names in the raw file are ngspice's own
.subckt sg13_hv_nmos d g s b w=1u l=1u
Rds d s 1k
Rgb g b 1k
.ends sg13_hv_nmos

* two devices split A in half at MID
.subckt cell A B VSS
XM1 A B MID VSS sg13_hv_nmos w=1u l=0.45u
XM2 MID B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends cell

Va A 0 PWL(0 0 1n 3 2n 0 3n 0)
Vb B 0 PWL(0 0 1n 0 2n 0 3n -2)
X1 A B 0 cell

.tran 0.1n 3n
.control
run
set filetype=binary
write stress_ngspice.raw
.endc
.end
