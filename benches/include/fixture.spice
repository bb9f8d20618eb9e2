* navpix testbench fixture

* photodiode: 10 fF, photocurrent, dark current of 1 fA at 25 C doubling every 8 C
.subckt photodiode PD VSS params: iph=0
Cj PD VSS 10f
Iph PD VSS {iph}
Bdark PD VSS I={1e-15*pow(2, (temper - 25)/8)}
.ends photodiode

* next stage: cascoded PMOS input from a bench supply
* IOUT sits two source-gate drops below VNS
.subckt next_stage IOUT VNS
XMa NA NA VNS VNS sg13_hv_pmos w=10u l=1u ng=1
XMb IOUT IOUT NA NA sg13_hv_pmos w=10u l=1u ng=1
Cpin IOUT 0 100f
.ends next_stage

* reference inputs, each through a source impedance
* IBIAS is sunk by an NMOS mirror, as on a chip, so that it can never pull the pin below ground
* The mirror takes no mismatch (mm_ok=0). On a chip one sink serves every column, so its spread
* moves all columns alike and is no column-to-column FPN, while here it would move every current of
* a sample. It keeps its output resistance, its noise and its floor above ground, which an ideal
* source lacks (with one the operating point at tt needed the transient fallback).
.subckt references IBIAS VRST VREF VSS params: vrst=1.10 vref=0.81 ibias=5u
Ib VDDREF SINKREF {ibias}
Vref_supply VDDREF VSS 3
XMsinkref SINKREF SINKREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 mm_ok=0
XMsink IBIAS SINKREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 mm_ok=0
Cib IBIAS VSS 1p
Vrst RSTSRC VSS {vrst}
Rrst RSTSRC VRST 1k
Vref REFSRC VSS {vref}
Rref REFSRC VREF 10k
.ends references
