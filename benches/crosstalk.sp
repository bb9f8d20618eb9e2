navpix crosstalk of bright columns on the shared gate lines
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/core_rows.spice

* columns on one bias generator, the largest array that the datasheet allows
.param ncol=64 ilit=100p

* supplies, references and the shared generator
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias

* dark column, read in row 1
Xd VDD 0 VRST VREF IOUTDARK COLDARK COLDARK VDDD
+ PDD0 PDD1 PDD2 PDD3 PDD4 PDD5 PDD6 PDD7 PDD8 PDD9 PDD10 PDD11 PDD12 PDD13 PDD14 PDD15
+ SELB0 SELB1 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ RST0 RST1 ON ON ON ON ON ON ON ON ON ON ON ON ON ON
+ SAMPLE SAMPLEB XFER SELBD
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xpdd0 PDD0 0 photodiode
Xpdd1 PDD1 0 photodiode
Xpdd2 PDD2 0 photodiode
Xpdd3 PDD3 0 photodiode
Xpdd4 PDD4 0 photodiode
Xpdd5 PDD5 0 photodiode
Xpdd6 PDD6 0 photodiode
Xpdd7 PDD7 0 photodiode
Xpdd8 PDD8 0 photodiode
Xpdd9 PDD9 0 photodiode
Xpdd10 PDD10 0 photodiode
Xpdd11 PDD11 0 photodiode
Xpdd12 PDD12 0 photodiode
Xpdd13 PDD13 0 photodiode
Xpdd14 PDD14 0 photodiode
Xpdd15 PDD15 0 photodiode
Vnsdark VNSDARK 0 3.7
Xnsdark IOUTDARK VNSDARK next_stage

* one bright column, row 1 lit at ilit
Xb VDD 0 VRST VREF IOUTLIT COLLIT COLLIT VDDD
+ PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7 PDB8 PDB9 PDB10 PDB11 PDB12 PDB13 PDB14 PDB15
+ SELB0 SELB1 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ RST0 RST1 ON ON ON ON ON ON ON ON ON ON ON ON ON ON
+ SAMPLE SAMPLEB XFER SELBD
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xpdb1 PDB1 0 photodiode iph={ilit}
Xpdb0 PDB0 0 photodiode
Xpdb2 PDB2 0 photodiode
Xpdb3 PDB3 0 photodiode
Xpdb4 PDB4 0 photodiode
Xpdb5 PDB5 0 photodiode
Xpdb6 PDB6 0 photodiode
Xpdb7 PDB7 0 photodiode
Xpdb8 PDB8 0 photodiode
Xpdb9 PDB9 0 photodiode
Xpdb10 PDB10 0 photodiode
Xpdb11 PDB11 0 photodiode
Xpdb12 PDB12 0 photodiode
Xpdb13 PDB13 0 photodiode
Xpdb14 PDB14 0 photodiode
Xpdb15 PDB15 0 photodiode
Vnslit VNSLIT 0 3.7
Xnslit IOUTLIT VNSLIT next_stage

* the other ncol - 2 columns, as loads of the shared lines
* Each is the bright column's own devices on those lines, lumped into one kit device a line, with
* its other terminals following the bright column's nodes. The local MIMs are lumped likewise.
.param nrest={ncol - 2}
Etail TAILC 0 xb.tail 0 1
Ejd JDC 0 xb.xamp.jd 0 1
Edr DRC 0 xb.xamp.dr 0 1
Ecol COLC 0 COLLIT 0 1
Emd MDC 0 xb.xhold.md 0 1
Emo MOC 0 xb.xout.mo 0 1
Eod ODC 0 xb.xout.od 0 1
Eiout IOUTC 0 IOUTLIT 0 1
XLt TAILC VBP VDD VDD sg13_hv_pmos w={nrest*56u} l=2u ng={nrest*8}
XLj JDC VJ VDD VDD sg13_hv_pmos w={nrest*16u} l=8u ng={nrest*4}
XLjc COLC VJC JDC VDD sg13_hv_pmos w={nrest*4u} l=0.5u ng={nrest}
XLp MOC VJ VDD VDD sg13_hv_pmos w={nrest*4u} l=20u ng={nrest}
XLrc COLC VCP DRC DRC sg13_hv_pmos w={nrest*8u} l=0.5u ng={nrest*2}
XLmc COLC VCN MDC 0 sg13_hv_nmos w={nrest*12u} l=0.5u ng={nrest*2}
XLcc IOUTC VCNO ODC 0 sg13_hv_nmos w={nrest*10u} l=0.5u ng={nrest*2}
XLct VBP VDD cap_cmim w=18u l={nrest*104u}
XLcj VJ VDD cap_cmim w=18u l={nrest*80u}

* row lines, shared by every column
Xdrive SELB0 SELB1 RST0 RST1 SAMPLE SAMPLEB XFER SELBD OFF ON 0 core_rows vhigh={vdd}

.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 vntol=1e-6 itl1=500 itl4=100
.save i(Vnsdark) i(Vnslit)
.tran 5n 57u 0 50n
.control
* dark column's row 1 read beside bright columns, then beside dark ones
* The reads are kept as variables, since each run starts a new plot.
foreach light 100p 0
  alterparam ilit = $light
  reset
  run
  meas tran dark_read find i(Vnsdark) at=56.45u
  meas tran lit_read find i(Vnslit) at=56.45u
  if $light = 0
    set quiet = $&dark_read
    set neighbour_dark = $&lit_read
  else
    set busy = $&dark_read
    set neighbour_lit = $&lit_read
  end
end

* reads, as current sunk from the next stage
let quiet_ua = -$quiet*1e6
let busy_ua = -$busy*1e6
let neighbour_swing_ua = ($neighbour_dark - $neighbour_lit)*1e6
let crosstalk_na = (busy_ua - quiet_ua)*1e3
let crosstalk_abs_na = abs(crosstalk_na)
echo "quiet_ua = $&quiet_ua"
echo "busy_ua = $&busy_ua"
echo "neighbour_swing_ua = $&neighbour_swing_ua"
echo "crosstalk_na = $&crosstalk_na"
echo "crosstalk_abs_na = $&crosstalk_abs_na"
.endc
.end
