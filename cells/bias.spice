* navpix bias generator
.subckt bias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD VSS

* J and pedestal reference
* IBIAS runs through this diode itself, so each pedestal is a single mirror stage from the pin.
* The pedestal is not double-sampled, so every stage of mismatch before it is fixed-pattern noise.
XMjd IBIAS IBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1 $ W/L 0.5 gives 0.8 V of overdrive at 5 uA; 32 um2 for the pedestal's match
XRj IBIAS VJ VDD rhigh w=0.5u l=33.155u b=7 $ eight strips, 270 um in all with the bends; body on an NWell at VDD, the rail that J's gate line follows
XCj VJ VDD cap_cmim w=36.5u l=36.5u

* layout dummies beside the J reference, held off on VDD
XMdj1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMdj2 VDD VDD VDD VDD sg13_hv_pmos w=4u l=8u ng=1

* tail reference, copied from the J diode through an NMOS mirror
* Kicks on the tail's gate line cannot reach J this way round.
XMb1 VBN IBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1 $ copy of the reference diode, 5 uA into the NMOS mirror
XMn0 VBN VBN VSS VSS sg13_hv_nmos w=4u l=8u ng=1 $ long for matching to XMn1 and XMn2; Vov near 0.3 V at 5 uA
XMn1 VBD VBN VSS VSS sg13_hv_nmos w=4u l=8u ng=1 $ copies 5 uA into the tail diode
XMb0 VBD VBD VDD VDD sg13_hv_pmos w=14u l=2u ng=2 $ unit of the tail mirror: Vov near 0.2 V at 5 uA leaves the tail 0.25 V of headroom at ss_cold

* layout dummies beside the tail reference, held off on VDD
XMdt1 VDD VDD VDD VDD sg13_hv_pmos w=14u l=2u ng=2
XMdt2 VDD VDD VDD VDD sg13_hv_pmos w=14u l=2u ng=2

* filter the tail's gate line
* 800 kohm and 2 pF put the pole at 100 kHz, so the reference's noise stays out of the tail
* Both filter resistors lie on an NWell at VDD. With their body on the substrate the operating point
* failed at ss_hot through gmin and source stepping, and the transient fallback left VJ 50 mV off.
XRbp VBD VBP VDD rhigh w=0.5u l=33.155u b=7 $ as XRj
XCbp VBP VDD cap_cmim w=36.5u l=36.5u

* J cascode bias, VDD less two diodes
XMn2 VJC VBN VSS VSS sg13_hv_nmos w=0.8u l=4u ng=1 $ W/L 0.2 against XMn0's 0.5, about 2 uA through the cascode bias stack
XMk1 K1 K1 VDD VDD sg13_hv_pmos w=1u l=4u ng=1 $ long, about 1.3 V at 1 uA
XMk2 VJC VJC K1 K1 sg13_hv_pmos w=4u l=1u ng=1 $ wide, about 0.8 V at 1 uA, so VJC sits near VDD less 2.1 V

* PMOS cascode bias, 5 uA into about 100 kohm
* VCP of 0.48 to 0.58 V keeps M_ref saturated at ss_cold and XMrc saturated at ff_hot
* rppd holds it to 10% over the corners, where a diode would follow the NMOS threshold
XMb2 VCP VBP VDD VDD sg13_hv_pmos w=14u l=2u ng=2 $ unit of the tail mirror, 5 uA into the rppd
XRcp VCP VSS VSS rppd w=0.5u l=32.725u b=5 $ six strips, 200 um in all with the bends; sets VCP to 0.52 V at tt, high enough for XMrc at ff_hot and low enough for M_ref at ss_cold

* memory cascode bias, two diodes near 1.45 V
XMb3 VCN VBP VDD VDD sg13_hv_pmos w=5.6u l=2u ng=1 $ 0.4 of the unit, 2 uA for the memory cascode bias
XMna NA NA VSS VSS sg13_hv_nmos w=8u l=1u ng=1 $ wide diode near threshold at 2 uA
XMnb VCN VCN NA VSS sg13_hv_nmos w=8u l=1u ng=1 $ as XMna, stacked with body effect, puts VCN near 1.45 V

* output cascode bias, two narrower diodes near 1.8 V
XMb4 VCNO VBP VDD VDD sg13_hv_pmos w=5.6u l=2u ng=1 $ 0.4 of the unit, 2 uA for the output cascode bias
XMnd NC NC VSS VSS sg13_hv_nmos w=2u l=2u ng=1 $ narrower, about 0.8 V at 2 uA
XMne VCNO VCNO NC VSS sg13_hv_nmos w=2u l=2u ng=1 $ as XMnd with body effect, puts VCNO near 1.8 V

* mid-rail for the level shifters: two equal PMOS diodes, each in its own well, split VDD in half
* about 1 uA, so the 35 shifters' cascode gates see 0.5 Mohm behind the 1 pF
XMv1 VMID VMID VDD VDD sg13_hv_pmos w=0.3u l=5u ng=1
XMv2 VSS VSS VMID VMID sg13_hv_pmos w=0.3u l=5u ng=1
XCv VMID VSS cap_cmim w=25.8u l=25.8u

.ends bias
