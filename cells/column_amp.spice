* navpix column amplifier
.subckt column_amp TAIL COLD COL VREF VCP VBP VJ VJC VDD VSS

* reference half of the pair
* unit device of the pixel input, so the pair balances at VREF
XMref SR VREF TAIL TAIL sg13_hv_pmos w=0.6u l=0.5u ng=1
* select dummy on the drain side, as in the pixel
XMrsel DR VSS SR TAIL sg13_hv_pmos w=1.0u l=0.4u ng=1
* cascode: Vov near 0.1 V keeps M_ref 0.2 V inside saturation with COL up to VCP + |Vth|; own well on its source
XMrc COL VCP DR DR sg13_hv_pmos w=8u l=0.5u ng=2

* load mirror
* long for output resistance at COL and for matching; wide for Vov near 0.2 V at 10 uA, so that COLD
* leaves the input its drain room at full scale behind the select's drop
XMl1 COLD COLD VSS VSS sg13_hv_nmos w=6u l=4u ng=1
XMl2 COL COLD VSS VSS sg13_hv_nmos w=6u l=4u ng=1

* tail, four units of 5 uA on the shared tail gate line
* Each column keeps its own units, because their spread against the shared reference is column FPN.
XMt1 TAIL VBP VDD VDD sg13_hv_pmos w=14u l=2u ng=2
XMt2 TAIL VBP VDD VDD sg13_hv_pmos w=14u l=2u ng=2
XMt3 TAIL VBP VDD VDD sg13_hv_pmos w=14u l=2u ng=2
XMt4 TAIL VBP VDD VDD sg13_hv_pmos w=14u l=2u ng=2
* layout dummies at the ends of the tail row, held off on VDD
XMdt1 VDD VDD VDD VDD sg13_hv_pmos w=14u l=2u ng=2
XMdt2 VDD VDD VDD VDD sg13_hv_pmos w=14u l=2u ng=2

* J, four units of 5 uA on the shared J gate line, behind a cascode into COL
XMj1 JD VJ VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMj2 JD VJ VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMj3 JD VJ VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMj4 JD VJ VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMjc COL VJC JD VDD sg13_hv_pmos w=4u l=0.5u ng=1 $ Vov near 0.4 V at 20 uA; COL stays below VJC plus its threshold
* layout dummies at the ends of the J row, held off on VDD
XMdj1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMdj2 VDD VDD VDD VDD sg13_hv_pmos w=4u l=8u ng=1

* local decoupling of the tail's gate line, over the devices
* TAIL pulls the line through the units' drain-gate capacitance, and in an array every column's kick
* would reach its neighbours through the shared filter.
XCt VBP VDD cap_cmim w=18u l=104u $ about 2.8 pF

.ends column_amp
