* Level shifter, VDDD logic to VDD gate drive

.subckt level_shifter IN OUT OUTB VDD VDDD VMID VSS

* input inverter on VDDD
* The PMOS sits in its own well on VDDD because a well on VDD would put VDD from gate to body.
XINVP INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u      $ drives the 3 um gates of XPULLR and XOUTN
XINVN INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u     $ half the PMOS width for even edges

* latch pull-downs
XPULLL NFOOTL IN VSS VSS sg13_hv_nmos w=3u l=0.45u     $ its path wins 3.5:1 over XLATCHL at ss, -20 C, 3.6 V, VDDD 1.08 V
XPULLR NFOOTR INB VSS VSS sg13_hv_nmos w=3u l=0.45u    $ as XPULLL
XNCASL NTOPL VMID NFOOTL VSS sg13_hv_nmos w=4u l=0.45u $ wider than XPULLL so the foot lags the drain and VDS stays under 3.2 V
XNCASR NTOPR VMID NFOOTR VSS sg13_hv_nmos w=4u l=0.45u $ as XNCASL

* PMOS cascodes
* The gates take VDDD rather than VMID. On VMID a latch node cannot fall below about
* VDD/2 + |Vtp|, which leaves the latch and output PMOS in weak inversion at VDD 3.0 V
* and the latch fails to flip. VDDD never falls below VDD - 3.3 V, so the PMOS gates
* above stay within their limit.
XPCASL NTOPL VDDD LATCHL LATCHL sg13_hv_pmos w=8u l=0.4u $ about 1 V of drive near the trip point, body on source to drop the body effect
XPCASR NTOPR VDDD LATCHR LATCHR sg13_hv_pmos w=8u l=0.4u $ as XPCASL

* cross-coupled latch
* The left PMOS is 20% wider so that, with no input drive, a start from zero settles with OUT low.
XLATCHL LATCHL LATCHR VDD VDD sg13_hv_pmos w=0.36u l=0.8u $ as XLATCHR plus 20% for the start-up bias
XLATCHR LATCHR LATCHL VDD VDD sg13_hv_pmos w=0.3u l=0.8u  $ long and narrow to lose 2:1 to the pull-down

* floor clamps
* Hold the low latch node above about VDDD - Vtn. At 85 C the drain junction of the
* source-tied cascode otherwise drags it to 0.4 V, which puts 3.25 V across the latch
* and output PMOS at VDD 3.6 V. The clamp stays off in normal operation.
XCLAMPL VDDD VDDD LATCHL VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum, only has to beat junction leakage
XCLAMPR VDDD VDDD LATCHR VSS sg13_hv_nmos w=0.3u l=0.45u $ as XCLAMPL

* output stage for OUT
XOUTP PSTACK LATCHL VDD VDD sg13_hv_pmos w=1.5u l=0.4u      $ 30 fF in under 8 ns with about 1 V of drive at ss, 3.0 V
XOUTPC OUT VDDD PSTACK VDD sg13_hv_pmos w=2.5u l=0.4u       $ wider than XOUTP so the stack node follows OUT down and VDS stays under 3.1 V
XOUTNC OUT VMID NSTACK VSS sg13_hv_nmos w=6u l=0.45u        $ twice XOUTN to keep VDS under 3.2 V while OUT falls
XOUTN NSTACK INB VSS VSS sg13_hv_nmos w=3u l=0.45u          $ overrides XOUTP until the latch has flipped

* output stage for OUTB
XOUTBP PSTACKB LATCHR VDD VDD sg13_hv_pmos w=1.5u l=0.4u    $ as XOUTP
XOUTBPC OUTB VDDD PSTACKB VDD sg13_hv_pmos w=2.5u l=0.4u    $ as XOUTPC
XOUTBNC OUTB VMID NSTACKB VSS sg13_hv_nmos w=6u l=0.45u     $ as XOUTNC
XOUTBN NSTACKB IN VSS VSS sg13_hv_nmos w=3u l=0.45u         $ as XOUTN

.ends
