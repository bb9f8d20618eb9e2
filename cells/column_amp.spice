* navpix column amplifier
.subckt column_amp TAIL COLD COL VREF VCP VSS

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

.ends column_amp
