* Sequencer logic for the column testbench

* The sequencer_drive bench runs the same RTL through the kit's inverters and buffers. Here XSPICE
* inverters and one bridge stand in for those 41 cells, which took a third of the whole-column run
* time, and every line reaches the level shifters with a 1 ns edge as before.
.subckt sequencer_logic RST_N START EXPOSE4 EXPOSE3 EXPOSE2 EXPOSE1 EXPOSE0 VDDD VSS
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

* Restore SELB, RST and SAMPLE
* Every d_cosim output is low at the operating point, so the lines start in the reset state. SELBD is low in
* that state and needs no inverter.
ainv_selb0 d_selb0 e_selb0 seq_inv
ainv_selb1 d_selb1 e_selb1 seq_inv
ainv_selb2 d_selb2 e_selb2 seq_inv
ainv_selb3 d_selb3 e_selb3 seq_inv
ainv_selb4 d_selb4 e_selb4 seq_inv
ainv_selb5 d_selb5 e_selb5 seq_inv
ainv_selb6 d_selb6 e_selb6 seq_inv
ainv_selb7 d_selb7 e_selb7 seq_inv
ainv_selb8 d_selb8 e_selb8 seq_inv
ainv_selb9 d_selb9 e_selb9 seq_inv
ainv_selb10 d_selb10 e_selb10 seq_inv
ainv_selb11 d_selb11 e_selb11 seq_inv
ainv_selb12 d_selb12 e_selb12 seq_inv
ainv_selb13 d_selb13 e_selb13 seq_inv
ainv_selb14 d_selb14 e_selb14 seq_inv
ainv_selb15 d_selb15 e_selb15 seq_inv
ainv_rst0 d_rst0 e_rst0 seq_inv
ainv_rst1 d_rst1 e_rst1 seq_inv
ainv_rst2 d_rst2 e_rst2 seq_inv
ainv_rst3 d_rst3 e_rst3 seq_inv
ainv_rst4 d_rst4 e_rst4 seq_inv
ainv_rst5 d_rst5 e_rst5 seq_inv
ainv_rst6 d_rst6 e_rst6 seq_inv
ainv_rst7 d_rst7 e_rst7 seq_inv
ainv_rst8 d_rst8 e_rst8 seq_inv
ainv_rst9 d_rst9 e_rst9 seq_inv
ainv_rst10 d_rst10 e_rst10 seq_inv
ainv_rst11 d_rst11 e_rst11 seq_inv
ainv_rst12 d_rst12 e_rst12 seq_inv
ainv_rst13 d_rst13 e_rst13 seq_inv
ainv_rst14 d_rst14 e_rst14 seq_inv
ainv_rst15 d_rst15 e_rst15 seq_inv
ainv_sample d_sample e_sample seq_inv
.model seq_inv d_inverter rise_delay=100p fall_delay=100p

* Convert to VDDD levels
aseq_out [e_selb0 e_selb1 e_selb2 e_selb3 e_selb4 e_selb5 e_selb6 e_selb7
+ e_selb8 e_selb9 e_selb10 e_selb11 e_selb12 e_selb13 e_selb14 e_selb15
+ e_rst0 e_rst1 e_rst2 e_rst3 e_rst4 e_rst5 e_rst6 e_rst7
+ e_rst8 e_rst9 e_rst10 e_rst11 e_rst12 e_rst13 e_rst14 e_rst15
+ e_sample d_xfer d_selbd d_strobe d_valid d_row0 d_row1 d_row2 d_row3]
+ [SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7
+ SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7
+ RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ SAMPLE XFER SELBD STROBE VALID ROW0 ROW1 ROW2 ROW3]
+ seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef=0 input_load=1e-15 t_rise=1n t_fall=1n

.ends sequencer_logic
