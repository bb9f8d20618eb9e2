* navpix column

* transfer-switch drive, about 8 ns of RC behind the level shifter
* SAMPLE opens and XFER closes on one clock edge. Without the delay XFER closed first, COL fell
* toward the output mirror's voltage while the sampling switch still conducted, and at ff_hot the
* held gate followed, so the memory kept 6.2% less than it sampled.
* The capacitor returns to the logic supply: XFERD swings from 0 to VDD, so a plate on VSS saw
* 3.6 V, and on VDDD it sees at most VDD - VDDD (2.5 V). VDDD is a supply, as quiet an AC ground
* for the delay as VSS.
.subckt xfer_delay XFER XFERD VDDD VSS
XR XFER XFERD VSS rhigh w=0.5u l=33.8u b=0 $ about 100 kohm in one strip
XC XFERD VDDD cap_cmim w=7.3u l=7.3u $ about 80 fF
.ends xfer_delay
* idle load: a pixel without light, selected in idle slots and in the reset state
* Every reset is released while its row is deselected, at clock 12 of a slot. The row read in that
* slot is then held at VRST, and in idle slots and in the reset state this pixel stands in for it, so
* TAIL and COLD are the same at every release. It also keeps COLD off the floor that a column with
* no pixel selected falls to, which put 3.33 V on the select device of a saturated pixel at 3.6 V.
.subckt idle_pixel SELBD VRST TAIL COLD
XMin D VRST TAIL TAIL sg13_hv_pmos w=0.6u l=0.5u ng=1 $ as a pixel's input, its gate at the reset level
XMsel COLD SELBD D TAIL sg13_hv_pmos w=1.0u l=0.4u ng=1 $ as a pixel's select
.ends idle_pixel

.subckt column_core VDD VSS VRST VREF IOUT COL MEM VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ SAMPLE SAMPLEB XFER SELBD
+ VJ VJC VBP VCP VCN VCNO

* pixels
Xpix0 PD0 PD1 PD2 PD3 RST0 RST1 RST2 RST3 SELB0 SELB1 SELB2 SELB3 VRST TAIL COLD VSS pixel4
Xpix1 PD4 PD5 PD6 PD7 RST4 RST5 RST6 RST7 SELB4 SELB5 SELB6 SELB7 VRST TAIL COLD VSS pixel4
Xpix2 PD8 PD9 PD10 PD11 RST8 RST9 RST10 RST11 SELB8 SELB9 SELB10 SELB11 VRST TAIL COLD VSS pixel4
Xpix3 PD12 PD13 PD14 PD15 RST12 RST13 RST14 RST15 SELB12 SELB13 SELB14 SELB15 VRST TAIL COLD VSS pixel4
Xidle SELBD VRST TAIL COLD idle_pixel

* column circuits on the shared gate lines
Xamp TAIL COLD COL VREF VCP VBP VJ VJC VDD VSS column_amp
Xhold COL MEM SAMPLE SAMPLEB VCN VSS sample_hold
Xdelay XFER XFERD VDDD VSS xfer_delay
Xout COL XFERD IOUT VCNO VJ VDD VSS output_mirror

* column wiring outside the drawn blocks, estimated
* TAIL and COLD run inside the four stacked pixel4 cells, whose extraction carries them.
* COL runs down the slice from the amplifier through the sample-and-hold to the output mirror:
* about 150 um of Metal2
Ccol COL VSS 30f

.ends column_core

.subckt column VDD VSS VDDD IBIAS VRST VREF IOUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELBL0 SELBL1 SELBL2 SELBL3 SELBL4 SELBL5 SELBL6 SELBL7 SELBL8 SELBL9 SELBL10 SELBL11 SELBL12 SELBL13 SELBL14 SELBL15
+ RSTL0 RSTL1 RSTL2 RSTL3 RSTL4 RSTL5 RSTL6 RSTL7 RSTL8 RSTL9 RSTL10 RSTL11 RSTL12 RSTL13 RSTL14 RSTL15
+ SAMPLEL XFERL SELBDL

* the slice's analog core, with the memory output joined to COL
Xcore VDD VSS VRST VREF IOUT COL COL VDDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ SAMPLE SAMPLEB XFER SELBD
+ VJ VJC VBP VCP VCN VCNO
+ column_core

* the periphery's bias generator
Xbias IBIAS VJ VJC VBP VCP VCN VCNO VMID VDD VSS bias

* level shifters
Xls_selb0 SELBL0 SELB0 SELBN0 VDD VDDD VMID VSS level_shifter
Xls_selb1 SELBL1 SELB1 SELBN1 VDD VDDD VMID VSS level_shifter
Xls_selb2 SELBL2 SELB2 SELBN2 VDD VDDD VMID VSS level_shifter
Xls_selb3 SELBL3 SELB3 SELBN3 VDD VDDD VMID VSS level_shifter
Xls_selb4 SELBL4 SELB4 SELBN4 VDD VDDD VMID VSS level_shifter
Xls_selb5 SELBL5 SELB5 SELBN5 VDD VDDD VMID VSS level_shifter
Xls_selb6 SELBL6 SELB6 SELBN6 VDD VDDD VMID VSS level_shifter
Xls_selb7 SELBL7 SELB7 SELBN7 VDD VDDD VMID VSS level_shifter
Xls_selb8 SELBL8 SELB8 SELBN8 VDD VDDD VMID VSS level_shifter
Xls_selb9 SELBL9 SELB9 SELBN9 VDD VDDD VMID VSS level_shifter
Xls_selb10 SELBL10 SELB10 SELBN10 VDD VDDD VMID VSS level_shifter
Xls_selb11 SELBL11 SELB11 SELBN11 VDD VDDD VMID VSS level_shifter
Xls_selb12 SELBL12 SELB12 SELBN12 VDD VDDD VMID VSS level_shifter
Xls_selb13 SELBL13 SELB13 SELBN13 VDD VDDD VMID VSS level_shifter
Xls_selb14 SELBL14 SELB14 SELBN14 VDD VDDD VMID VSS level_shifter
Xls_selb15 SELBL15 SELB15 SELBN15 VDD VDDD VMID VSS level_shifter
Xls_rst0 RSTL0 RST0 RSTN0 VDD VDDD VMID VSS level_shifter
Xls_rst1 RSTL1 RST1 RSTN1 VDD VDDD VMID VSS level_shifter
Xls_rst2 RSTL2 RST2 RSTN2 VDD VDDD VMID VSS level_shifter
Xls_rst3 RSTL3 RST3 RSTN3 VDD VDDD VMID VSS level_shifter
Xls_rst4 RSTL4 RST4 RSTN4 VDD VDDD VMID VSS level_shifter
Xls_rst5 RSTL5 RST5 RSTN5 VDD VDDD VMID VSS level_shifter
Xls_rst6 RSTL6 RST6 RSTN6 VDD VDDD VMID VSS level_shifter
Xls_rst7 RSTL7 RST7 RSTN7 VDD VDDD VMID VSS level_shifter
Xls_rst8 RSTL8 RST8 RSTN8 VDD VDDD VMID VSS level_shifter
Xls_rst9 RSTL9 RST9 RSTN9 VDD VDDD VMID VSS level_shifter
Xls_rst10 RSTL10 RST10 RSTN10 VDD VDDD VMID VSS level_shifter
Xls_rst11 RSTL11 RST11 RSTN11 VDD VDDD VMID VSS level_shifter
Xls_rst12 RSTL12 RST12 RSTN12 VDD VDDD VMID VSS level_shifter
Xls_rst13 RSTL13 RST13 RSTN13 VDD VDDD VMID VSS level_shifter
Xls_rst14 RSTL14 RST14 RSTN14 VDD VDDD VMID VSS level_shifter
Xls_rst15 RSTL15 RST15 RSTN15 VDD VDDD VMID VSS level_shifter
Xls_sample SAMPLEL SAMPLE SAMPLEB VDD VDDD VMID VSS level_shifter

* transfer and idle-pixel shifters, driven inverted
* Each shifter prefers its output high, and these two lines are low in the reset state, so each takes
* its line from OUTB behind a kit inverter. Every shifter then rests in its preferred state in reset.
Xinv_xfer XFERI XFERL VDDD VSS sg13g2_inv_1
Xls_xfer XFERI XFERN XFER VDD VDDD VMID VSS level_shifter
Xinv_selbd SELBDI SELBDL VDDD VSS sg13g2_inv_1
Xls_selbd SELBDI SELBDN SELBD VDD VDDD VMID VSS level_shifter

.ends column
