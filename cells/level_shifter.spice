* Level shifter, VDDD logic to VDD gate drive

.subckt level_shifter IN OUT OUTB VDD VDDD VMID VSS

* input inverters on VDDD
* Each drives the source of one NMOS cascode, so the pull-down current flows in its NMOS.
* Their PMOS sit in wells on VDDD because a well on VDD would put VDD from gate to body.
XINVP INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u    $ holds the left foot at VDDD, which turns XNCL off
XINVN INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u      $ in series with XNCL it flips the latch at ss, -20 C, VDD 3.6 V, VDDD 1.08 V
XBUFP INBB INB VDDD VDDD sg13_hv_pmos w=1u l=0.45u  $ as XINVP, for the right foot
XBUFN INBB INB VSS VSS sg13_hv_nmos w=1u l=0.45u    $ as XINVN

* NMOS cascodes
* Gated from VMID, so a foot that falls ahead of its drain stays near VMID less a threshold and
* VDS stays under 3 V. With VDDD on the gate the peak reached 3.34 V at ss, -20 C, 3.6 V.
XNCL OUTB VMID INB VSS sg13_hv_nmos w=2u l=0.45u    $ pulls OUTB to ground through XINVN
XNCR OUT VMID INBB VSS sg13_hv_nmos w=2u l=0.45u    $ as XNCL

* PMOS cascodes
* Gated from VDDD, so a latch node never falls below VDDD and no latch gate sees more than VDD - VDDD.
XPCL OUTB VDDD LATCHL LATCHL sg13_hv_pmos w=2u l=0.45u $ wide, so OUTB rises with its latch node
XPCR OUT VDDD LATCHR LATCHR sg13_hv_pmos w=2u l=0.45u  $ as XPCL

* cross-coupled latch
* The left half is weaker, so the latch prefers OUT high. A symmetric latch let the operating point of
* a column fail through gmin and source stepping whenever its shifters held both states, and the
* preference also brings the column up in the sequencer's reset state.
XLPL LATCHL LATCHR VDD VDD sg13_hv_pmos w=0.3u l=2u $ longer than XLPR, for the preference; OUTB rises in about 35 ns at tt and 40 ns at ss_cold, 3.0 V
XLPR LATCHR LATCHL VDD VDD sg13_hv_pmos w=0.3u l=1u $ narrow and long to lose to the pull-down; OUT rises in 12 to 20 ns

* latch floors
* Each ties its low latch node to VDDD while its output is low, so no node is left to leakage.
XKPL LATCHL OUTB VDDD LATCHL sg13_hv_pmos w=0.3u l=1u $ minimum, loses to XLPL at every corner when the latch flips
XKPR LATCHR OUT VDDD LATCHR sg13_hv_pmos w=0.3u l=2u  $ longer than XKPL, for the preference

.ends level_shifter
