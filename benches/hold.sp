navpix sample-and-hold error after an 800 ns sample

* timing and levels
* The memory carries 25.8 uA with a dark pixel in the column at tt. The step falls by the 9.5 uA
* full-scale swing, so the memory settles at its lowest current and gm.
.param tstep=1u tsample=800n e=15n rout=6k
.param topen={tstep + tsample}
.param idark=25.8u ifull=9.5u vcn=1.45 vread=1.0

* block, with its output joined to COL through an ammeter as in the column
Xdut COL MEM SAMPLE SAMPLEB VCN 0 sample_hold
Vmem COL MEM 0
Vcn VCN 0 {vcn}

* column output, a current step behind 2 Mohm and 30 fF
Icol 0 COL PWL(0 {idark} {tstep} {idark} {tstep + 1n} {idark - ifull})
Rcol COL VRD 2Meg
Ccol COL 0 30f
Vrd VRD 0 {vread}

* switch drive, closed from the start as in the sequencer's reset state
* Each line is a VDD-level source with the level shifter's 12 ns edge behind its 6 kohm pull-down
* resistance, both from the level_shifter bench at typical.
Vsample SAMPLEA 0 PWL(0 {vdd} {topen} {vdd} {topen + e} 0)
Vsampleb SAMPLEBA 0 PWL(0 0 {topen} 0 {topen + e} {vdd})
Rsample SAMPLEA SAMPLE {rout}
Rsampleb SAMPLEBA SAMPLEB {rout}

* readout onto vread once the switch is open
* COL would run to a rail with the switch open and the current source left on it.
Vread READ 0 PWL(0 0 {topen + e + 5n} 0 {topen + e + 6n} 1)
Sread COL VRD READ 0 readout
.model readout sw vt=0.5 vh=0.1 ron=1 roff=1e12

* The held memory gate floats, so tolerances are those of the linearity bench.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.save i(Vmem) v(COL)
.control
* 800 ns sample, read 300 ns after the switch opens
tran 1n 2.2u 0 5n
meas tran i_held find i(Vmem) at=2.1u
meas tran vcol_sample_v find v(COL) at=1.79u

* settled reference, 20 us sample
alterparam tsample=20u
reset
tran 1n 21.4u 0 5n
meas tran i_settled find i(Vmem) at=21.3u

* print error_pct, the current held after 800 ns against the one held after 20 us in percent of
* full scale (ifull above), and the two held currents in uA
let error_pct = 100*abs(tran1.i_held - i_settled)/9.5e-6
let held_ua = tran1.i_held*1e6
let settled_ua = i_settled*1e6
echo "error_pct = $&error_pct"
echo "held_ua = $&held_ua"
echo "settled_ua = $&settled_ua"
.endc
.end
