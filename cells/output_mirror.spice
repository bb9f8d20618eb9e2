* navpix output mirror
.subckt output_mirror COL XFER MO IOUT VCNO VSS

* transfer switch from COL into the diode
XMx COL XFER MO VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ on-resistance near 5 kohm at ss_cold, small against the diode at 13 uA
* diode and its copy: 70 um2 each for offset; W/L 0.8 holds COL near the sampling voltage up to 13 uA
XMo MO MO VSS VSS sg13_hv_nmos w=7.5u l=9.4u ng=1
XMc OD MO VSS VSS sg13_hv_nmos w=7.5u l=9.4u ng=1
* cascode: low Vov so IOUT can fall to 1.4 V
XMcc IOUT VCNO OD VSS sg13_hv_nmos w=10u l=0.5u ng=2

.ends output_mirror
