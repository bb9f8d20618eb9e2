* navpix column core with a probe pixel
* As column_core, with the sixteen pixels' lines brought out, plus a
* seventeenth pixel built from discrete devices with ammeters at its sense node.
.include $ROOT/cells/pixel4.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/column_amp.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/output_mirror.spice
.include $ROOT/benches/include/fixture.spice

Vdd VDD 0 {vdd}
Xref IBIAS VRST VREF 0 references

* column, with the S/H sampling throughout
Xpix0 PD0 PD1 PD2 PD3 R0 R1 ROFF ROFF SB0 SB1 OFFP OFFP VRST TAIL COLD 0 pixel4
Xpix1 PD4 PD5 PD6 PD7 ROFF ROFF ROFF ROFF OFFP OFFP OFFP OFFP VRST TAIL COLD 0 pixel4
Xpix2 PD8 PD9 PD10 PD11 ROFF ROFF ROFF ROFF OFFP OFFP OFFP OFFP VRST TAIL COLD 0 pixel4
Xpix3 PD12 PD13 PD14 PD15 ROFF ROFF ROFF ROFF OFFP OFFP OFFP OFFP VRST TAIL COLD 0 pixel4
Xbias IBIAS TAIL COL PED VCP VCN VCNO VMID VDD 0 bias
Xamp TAIL COLD COL VREF VCP 0 column_amp
Xhold COL COL SAMPLE SAMPLEB VCN 0 sample_hold
Xout COL XFER PED IOUT VCNO 0 output_mirror
Ctail TAIL 0 40f
Ccold COLD 0 40f
Ccol COL 0 30f

* probe pixel on row 1's lines, every sense-node terminal through an ammeter
Xpdp PDP 0 photodiode
Cwp PDP 0 0.5f
Vrs PDP RS 0
Vrd VRST RD 0
Vrg R1 RG 0
Vrb 0 RB 0
XMrst RD RG RS RB sg13_hv_nmos w=0.3u l=0.45u ng=1
XMsel SP SB1 TAIL TAIL sg13_hv_pmos w=1.0u l=0.4u ng=1
Vig PDP IG 0
XMin COLD IG SP TAIL sg13_hv_pmos w=0.6u l=0.5u ng=1

* switch lines through 1 kohm: S/H sampling, output open, spare rows off
Vsa SASRC 0 {vdd}
Rsa SASRC SAMPLE 1k
Vsb SBSRC 0 0
Rsb SBSRC SAMPLEB 1k
Vx XSRC 0 0
Rx XSRC XFER 1k
Voffp OFFPSRC 0 {vdd}
Roffp OFFPSRC OFFP 1k

* photodiodes and the next stage
Xpd0 PD0 0 photodiode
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
