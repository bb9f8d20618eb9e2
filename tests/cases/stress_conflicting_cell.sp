device stress case with a subcircuit defined twice, the second differently
.subckt pair A B C VSS
XN1 A B C VSS sg13_hv_nmos w=1u l=0.45u
XP1 C B A A sg13_hv_pmos w=1u l=0.45u
.ends pair

.subckt pair A B C VSS
XN1 A B C VSS sg13_hv_nmos w=2u l=0.45u
XP1 C B A A sg13_hv_pmos w=1u l=0.45u
.ends pair

.subckt top IN OUT VDD VSS
Xa IN MID VDD VSS pair
XR1 MID OUT VDD rppd w=0.5u l=2u
XC1 OUT VSS cap_cmim w=5u l=5u
Cw MID VSS 1f
Rfloat0 MID 0 1e15
.ends top

Xdut IN OUT VDD 0 top
Vdd VDD 0 1
.tran 1n 4n
.end
