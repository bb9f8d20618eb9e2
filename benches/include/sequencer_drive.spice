* Sequencer drive for the column

.subckt sequencer_drive RST_N START EXPOSE4 EXPOSE3 EXPOSE2 EXPOSE1 EXPOSE0 VDDD VSS
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ SAMPLE XFER SELBD STROBE VALID ROW0 ROW1 ROW2 ROW3
+ params: vddd=1.2

* Sense the control inputs
aseq_in [RST_N START EXPOSE4 EXPOSE3 EXPOSE2 EXPOSE1 EXPOSE0]
+ [d_rst_n d_start d_expose4 d_expose3 d_expose2 d_expose1 d_expose0] seq_adc
.model seq_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1n fall_delay=1n

* Run the compiled RTL
* d_cosim takes the Verilog ports in order and each vector most significant bit first, so control is listed from
* RST_N down to EXPOSE0, row_drive ({~selb, ~rst}) from SELB15 down to RST0, then column_drive
* ({~sample, xfer, strobe, valid, selbd, row}) down to ROW0.
aseq [d_rst_n d_start d_expose4 d_expose3 d_expose2 d_expose1 d_expose0]
+ [d_selb15 d_selb14 d_selb13 d_selb12 d_selb11 d_selb10 d_selb9 d_selb8
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0
+ d_rst15 d_rst14 d_rst13 d_rst12 d_rst11 d_rst10 d_rst9 d_rst8
+ d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0
+ d_sample d_xfer d_strobe d_valid d_selbd d_row3 d_row2 d_row1 d_row0]
+ seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]

* Convert to VDDD levels
aseq_out [d_selb15 d_selb14 d_selb13 d_selb12 d_selb11 d_selb10 d_selb9 d_selb8
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0
+ d_rst15 d_rst14 d_rst13 d_rst12 d_rst11 d_rst10 d_rst9 d_rst8
+ d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0
+ d_sample d_xfer d_strobe d_valid d_selbd d_row3 d_row2 d_row1 d_row0]
+ [a_selb15 a_selb14 a_selb13 a_selb12 a_selb11 a_selb10 a_selb9 a_selb8
+ a_selb7 a_selb6 a_selb5 a_selb4 a_selb3 a_selb2 a_selb1 a_selb0
+ a_rst15 a_rst14 a_rst13 a_rst12 a_rst11 a_rst10 a_rst9 a_rst8
+ a_rst7 a_rst6 a_rst5 a_rst4 a_rst3 a_rst2 a_rst1 a_rst0
+ a_sample a_xfer a_strobe a_valid a_selbd a_row3 a_row2 a_row1 a_row0]
+ seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef=0 input_load=1e-15 t_rise=1n t_fall=1n

* Drive each line with a kit cell
* Inverters restore SELB, RST and SAMPLE. An unknown output reads low, so every line then rests in the reset state,
* SELBD included, which is low there and takes a buffer.
Xdrv_selb0 SELB0 a_selb0 VDDD VSS sg13g2_inv_1
Xdrv_selb1 SELB1 a_selb1 VDDD VSS sg13g2_inv_1
Xdrv_selb2 SELB2 a_selb2 VDDD VSS sg13g2_inv_1
Xdrv_selb3 SELB3 a_selb3 VDDD VSS sg13g2_inv_1
Xdrv_selb4 SELB4 a_selb4 VDDD VSS sg13g2_inv_1
Xdrv_selb5 SELB5 a_selb5 VDDD VSS sg13g2_inv_1
Xdrv_selb6 SELB6 a_selb6 VDDD VSS sg13g2_inv_1
Xdrv_selb7 SELB7 a_selb7 VDDD VSS sg13g2_inv_1
Xdrv_selb8 SELB8 a_selb8 VDDD VSS sg13g2_inv_1
Xdrv_selb9 SELB9 a_selb9 VDDD VSS sg13g2_inv_1
Xdrv_selb10 SELB10 a_selb10 VDDD VSS sg13g2_inv_1
Xdrv_selb11 SELB11 a_selb11 VDDD VSS sg13g2_inv_1
Xdrv_selb12 SELB12 a_selb12 VDDD VSS sg13g2_inv_1
Xdrv_selb13 SELB13 a_selb13 VDDD VSS sg13g2_inv_1
Xdrv_selb14 SELB14 a_selb14 VDDD VSS sg13g2_inv_1
Xdrv_selb15 SELB15 a_selb15 VDDD VSS sg13g2_inv_1
Xdrv_rst0 RST0 a_rst0 VDDD VSS sg13g2_inv_1
Xdrv_rst1 RST1 a_rst1 VDDD VSS sg13g2_inv_1
Xdrv_rst2 RST2 a_rst2 VDDD VSS sg13g2_inv_1
Xdrv_rst3 RST3 a_rst3 VDDD VSS sg13g2_inv_1
Xdrv_rst4 RST4 a_rst4 VDDD VSS sg13g2_inv_1
Xdrv_rst5 RST5 a_rst5 VDDD VSS sg13g2_inv_1
Xdrv_rst6 RST6 a_rst6 VDDD VSS sg13g2_inv_1
Xdrv_rst7 RST7 a_rst7 VDDD VSS sg13g2_inv_1
Xdrv_rst8 RST8 a_rst8 VDDD VSS sg13g2_inv_1
Xdrv_rst9 RST9 a_rst9 VDDD VSS sg13g2_inv_1
Xdrv_rst10 RST10 a_rst10 VDDD VSS sg13g2_inv_1
Xdrv_rst11 RST11 a_rst11 VDDD VSS sg13g2_inv_1
Xdrv_rst12 RST12 a_rst12 VDDD VSS sg13g2_inv_1
Xdrv_rst13 RST13 a_rst13 VDDD VSS sg13g2_inv_1
Xdrv_rst14 RST14 a_rst14 VDDD VSS sg13g2_inv_1
Xdrv_rst15 RST15 a_rst15 VDDD VSS sg13g2_inv_1
Xdrv_sample SAMPLE a_sample VDDD VSS sg13g2_inv_1
Xdrv_xfer XFER a_xfer VDDD VSS sg13g2_buf_1
Xdrv_selbd SELBD a_selbd VDDD VSS sg13g2_buf_1
Xdrv_strobe STROBE a_strobe VDDD VSS sg13g2_buf_1
Xdrv_valid VALID a_valid VDDD VSS sg13g2_buf_1
Xdrv_row0 ROW0 a_row0 VDDD VSS sg13g2_buf_1
Xdrv_row1 ROW1 a_row1 VDDD VSS sg13g2_buf_1
Xdrv_row2 ROW2 a_row2 VDDD VSS sg13g2_buf_1
Xdrv_row3 ROW3 a_row3 VDDD VSS sg13g2_buf_1

.ends sequencer_drive
