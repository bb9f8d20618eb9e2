* navpix switched-current sample-and-hold
.subckt sample_hold COL MEM SAMPLE SAMPLEB VCN VSS

* memory: Vov near 0.33 V at 25 uA keeps COL below the limit of M_ref's cascode; 36 um2 for matching
XMm MD G VSS VSS sg13_hv_nmos w=12u l=3u ng=2
* cascode keeps the memory drain still between the two phases
* its drain is a port of its own, MEM, so that a testbench can open the loop there
XMmc MEM VCN MD VSS sg13_hv_nmos w=12u l=0.5u ng=2
* switch: gm x R_switch near 0.4 at ss_cold
XMs COL SAMPLE G VSS sg13_hv_nmos w=1u l=0.45u ng=1
* half-size dummy, shorted, driven in antiphase to take back the switch's channel charge
XMd G SAMPLEB G VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* hold capacitor: 3 pF sets the sampling time constant near 23 ns, which bounds the sampled noise
XCh G VSS cap_cmim w=18u l=111u

.ends sample_hold
