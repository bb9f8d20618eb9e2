* navpix four pixels
.subckt pixel4 PD0 PD1 PD2 PD3 RST0 RST1 RST2 RST3 SELB0 SELB1 SELB2 SELB3 VRST TAIL COLD VSS

* pixel 0
* reset at minimum size keeps the sense node near 11.7 fF and the feedthrough near 35 mV
XMrst0 VRST RST0 PD0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* input: 0.3 um2 of gate for the sense-node budget, source and well on TAIL
* With the select on the drain side a deselected input keeps its channel, tied to TAIL, so its gate
* couples to the column through a fixed capacitance. A select on the source side left that node to
* leakage, and every step of TAIL pumped charge off the floating sense nodes.
XMin0 D0 PD0 TAIL TAIL sg13_hv_pmos w=0.6u l=0.5u ng=1
* select: short for its drop, about 0.19 V at full scale with its body on the pixel's well at TAIL
XMsel0 COLD SELB0 D0 TAIL sg13_hv_pmos w=1.0u l=0.4u ng=1

* pixel 1
XMrst1 VRST RST1 PD1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMin1 D1 PD1 TAIL TAIL sg13_hv_pmos w=0.6u l=0.5u ng=1
XMsel1 COLD SELB1 D1 TAIL sg13_hv_pmos w=1.0u l=0.4u ng=1

* pixel 2
XMrst2 VRST RST2 PD2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMin2 D2 PD2 TAIL TAIL sg13_hv_pmos w=0.6u l=0.5u ng=1
XMsel2 COLD SELB2 D2 TAIL sg13_hv_pmos w=1.0u l=0.4u ng=1

* pixel 3
XMrst3 VRST RST3 PD3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMin3 D3 PD3 TAIL TAIL sg13_hv_pmos w=0.6u l=0.5u ng=1
XMsel3 COLD SELB3 D3 TAIL sg13_hv_pmos w=1.0u l=0.4u ng=1

.ends pixel4
