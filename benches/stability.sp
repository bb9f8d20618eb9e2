navpix sample-and-hold loop gain while sampling
.include $ROOT/cells/column.spice
.include $ROOT/benches/include/fixture.spice

* supplies and references
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xref IBIAS VRST VREF 0 references

* column with the loop opened between the memory output and COL
Xc VDD 0 VRST VREF IOUT COL MEM VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP OFFP
+ OFFN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN ONN
+ SAMPLE SAMPLEB XFER OFFP
+ VJ VJC VBP VCP VCN VCNO
+ column_core
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD 0 bias

* row 0 selected and sampling, the other rows held in reset
Vsel SELSRC 0 0
Rsel SELSRC SEL 1k
Voffp OFFPSRC 0 {vdd}
Roffp OFFPSRC OFFP 1k
Voffn OFFN 0 0
Vonn ONNSRC 0 {vdd}
Ronn ONNSRC ONN 1k
Vsa SASRC 0 {vdd}
Rsa SASRC SAMPLE 1k
Vsb SBSRC 0 0
Rsb SBSRC SAMPLEB 1k
Vx XSRC 0 0
Rx XSRC XFER 1k

* dark pixel: the memory carries the most current
Vpd0 PD0 0 1.10
Xpd1 PD1 0 photodiode
Xpd2 PD2 0 photodiode
Xpd3 PD3 0 photodiode
Xpd4 PD4 0 photodiode
Xpd5 PD5 0 photodiode
Xpd6 PD6 0 photodiode
Xpd7 PD7 0 photodiode
Xpd8 PD8 0 photodiode
Xpd9 PD9 0 photodiode
Xpd10 PD10 0 photodiode
Xpd11 PD11 0 photodiode
Xpd12 PD12 0 photodiode
Xpd13 PD13 0 photodiode
Xpd14 PD14 0 photodiode
Xpd15 PD15 0 photodiode
Vns VNS 0 4.5
Xns IOUT VNS next_stage

* loop opening: series voltage and shunt current injection, one at a time
Vi COL MEM dc 0 ac 1
Ii 0 COL dc 0 ac 0

.options method=gear reltol=1e-4
.control

* voltage injection
ac dec 20 1k 10g
let tv = -v(MEM)/v(COL)

* current injection
alter vi acmag=0
alter ii acmag=1
ac dec 20 1k 10g
let ti = i(vi)/(1 - i(vi))

* combine the two ratios
let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata stability_loop.txt loopgain
let loop_gain_low = mag(loopgain[0])
echo "loop_gain_low = $&loop_gain_low"
.endc
.end
