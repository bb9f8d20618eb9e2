* navpix output mirror
.subckt output_mirror COL XFER IOUT VCNO VJ VDD VSS

* transfer switch from COL into the diode
XMx COL XFER MO VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ on-resistance near 5 kohm at ss_cold, small against the diode at 13 uA
* diode and its copy
* Their offset acts on the pedestal, which double sampling keeps.
XMo MO MO VSS VSS sg13_hv_nmos w=24u l=12u ng=2 $ 288 um2 for offset; W/L 2 holds COL at 100 pA to 0.87 V at ff_hot, inside XMrc's range
XMc OD MO VSS VSS sg13_hv_nmos w=24u l=12u ng=2 $ as XMo, for matching

* layout dummies at the ends of the XMo and XMc row, held off on VSS
XMd1 VSS VSS VSS VSS sg13_hv_nmos w=12u l=12u ng=1
XMd2 VSS VSS VSS VSS sg13_hv_nmos w=12u l=12u ng=1

* cascode: low Vov so IOUT can fall to 1.4 V
XMcc IOUT VCNO OD VSS sg13_hv_nmos w=10u l=0.5u ng=2

* pedestal, 2 uA from the shared J gate line into the diode
* The pedestal is not double-sampled, so its spread against the shared reference is column FPN.
XMp MO VJ VDD VDD sg13_hv_pmos w=4u l=20u ng=1 $ W/L 0.4 of the reference; 80 um2 at 0.8 V overdrive keeps its offset small

* local decoupling of the J gate line, over the devices
XCj VJ VDD cap_cmim w=18u l=80u $ about 2.2 pF

.ends output_mirror
