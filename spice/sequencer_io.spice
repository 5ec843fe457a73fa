.subckt sequencer_io clk_dig rst_n run tap_we tap_addr0 tap_addr1 tap_addr2 tap_addr3
+ tap_addr4 tap_data0 tap_data1 tap_data2 tap_data3 tap_data4 tap_data5 tap_data6
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6 code_b0 code_b1 code_b2
+ code_b3 code_b4 code_b5 code_b6 sel_a sel_b rst0 rst1 rd0 rd0_b rd1 rd1_b out_valid
+ vddd vss

* input buffers, buf_1 for the smallest load on the bench drivers
xin_clk_dig clk_dig vss vss vddd vddd clk_dig_buf sky130_fd_sc_hd__buf_1
xin_rst_n rst_n vss vss vddd vddd rst_n_buf sky130_fd_sc_hd__buf_1
xin_run run vss vss vddd vddd run_buf sky130_fd_sc_hd__buf_1
xin_tap_we tap_we vss vss vddd vddd tap_we_buf sky130_fd_sc_hd__buf_1
xin_tap_addr0 tap_addr0 vss vss vddd vddd tap_addr0_buf sky130_fd_sc_hd__buf_1
xin_tap_addr1 tap_addr1 vss vss vddd vddd tap_addr1_buf sky130_fd_sc_hd__buf_1
xin_tap_addr2 tap_addr2 vss vss vddd vddd tap_addr2_buf sky130_fd_sc_hd__buf_1
xin_tap_addr3 tap_addr3 vss vss vddd vddd tap_addr3_buf sky130_fd_sc_hd__buf_1
xin_tap_addr4 tap_addr4 vss vss vddd vddd tap_addr4_buf sky130_fd_sc_hd__buf_1
xin_tap_data0 tap_data0 vss vss vddd vddd tap_data0_buf sky130_fd_sc_hd__buf_1
xin_tap_data1 tap_data1 vss vss vddd vddd tap_data1_buf sky130_fd_sc_hd__buf_1
xin_tap_data2 tap_data2 vss vss vddd vddd tap_data2_buf sky130_fd_sc_hd__buf_1
xin_tap_data3 tap_data3 vss vss vddd vddd tap_data3_buf sky130_fd_sc_hd__buf_1
xin_tap_data4 tap_data4 vss vss vddd vddd tap_data4_buf sky130_fd_sc_hd__buf_1
xin_tap_data5 tap_data5 vss vss vddd vddd tap_data5_buf sky130_fd_sc_hd__buf_1
xin_tap_data6 tap_data6 vss vss vddd vddd tap_data6_buf sky130_fd_sc_hd__buf_1

* logic, one input and one output vector for d_cosim
ain [clk_dig_buf rst_n_buf run_buf tap_we_buf
+ tap_addr0_buf tap_addr1_buf tap_addr2_buf tap_addr3_buf tap_addr4_buf
+ tap_data0_buf tap_data1_buf tap_data2_buf tap_data3_buf tap_data4_buf tap_data5_buf tap_data6_buf]
+ [clk_dig_d rst_n_d run_d tap_we_d tap_addr0_d tap_addr1_d tap_addr2_d tap_addr3_d
+ tap_addr4_d tap_data0_d tap_data1_d tap_data2_d tap_data3_d tap_data4_d tap_data5_d tap_data6_d] to_logic
acore [clk_dig_d rst_n_d run_d tap_we_d tap_addr0_d tap_addr1_d tap_addr2_d tap_addr3_d
+ tap_addr4_d tap_data0_d tap_data1_d tap_data2_d tap_data3_d tap_data4_d tap_data5_d tap_data6_d]
+ [code_a0_q code_a1_q code_a2_q code_a3_q code_a4_q code_a5_q code_a6_q
+ code_b0_q code_b1_q code_b2_q code_b3_q code_b4_q code_b5_q code_b6_q
+ sel_a_q sel_b_q rst0_q rst1_q rd0_q rd1_q out_valid_q] sequencer_logic
aout [code_a0_q code_a1_q code_a2_q code_a3_q code_a4_q code_a5_q code_a6_q
+ code_b0_q code_b1_q code_b2_q code_b3_q code_b4_q code_b5_q code_b6_q
+ sel_a_q sel_b_q rst0_q rst1_q rd0_q rd1_q out_valid_q]
+ [code_a0_int code_a1_int code_a2_int code_a3_int code_a4_int code_a5_int code_a6_int
+ code_b0_int code_b1_int code_b2_int code_b3_int code_b4_int code_b5_int code_b6_int
+ sel_a_int sel_b_int rst0_int rst1_int rd0_int rd1_int out_valid_int] to_analog

* output buffers, buf_2 for one rz_driver or pingpong input and its wire
xout_code_a0 code_a0_int vss vss vddd vddd code_a0 sky130_fd_sc_hd__buf_2
xout_code_a1 code_a1_int vss vss vddd vddd code_a1 sky130_fd_sc_hd__buf_2
xout_code_a2 code_a2_int vss vss vddd vddd code_a2 sky130_fd_sc_hd__buf_2
xout_code_a3 code_a3_int vss vss vddd vddd code_a3 sky130_fd_sc_hd__buf_2
xout_code_a4 code_a4_int vss vss vddd vddd code_a4 sky130_fd_sc_hd__buf_2
xout_code_a5 code_a5_int vss vss vddd vddd code_a5 sky130_fd_sc_hd__buf_2
xout_code_a6 code_a6_int vss vss vddd vddd code_a6 sky130_fd_sc_hd__buf_2
xout_code_b0 code_b0_int vss vss vddd vddd code_b0 sky130_fd_sc_hd__buf_2
xout_code_b1 code_b1_int vss vss vddd vddd code_b1 sky130_fd_sc_hd__buf_2
xout_code_b2 code_b2_int vss vss vddd vddd code_b2 sky130_fd_sc_hd__buf_2
xout_code_b3 code_b3_int vss vss vddd vddd code_b3 sky130_fd_sc_hd__buf_2
xout_code_b4 code_b4_int vss vss vddd vddd code_b4 sky130_fd_sc_hd__buf_2
xout_code_b5 code_b5_int vss vss vddd vddd code_b5 sky130_fd_sc_hd__buf_2
xout_code_b6 code_b6_int vss vss vddd vddd code_b6 sky130_fd_sc_hd__buf_2
xout_sel_a sel_a_int vss vss vddd vddd sel_a sky130_fd_sc_hd__buf_2
xout_sel_b sel_b_int vss vss vddd vddd sel_b sky130_fd_sc_hd__buf_2
xout_rst0 rst0_int vss vss vddd vddd rst0 sky130_fd_sc_hd__buf_2
xout_rst1 rst1_int vss vss vddd vddd rst1 sky130_fd_sc_hd__buf_2
xout_rd0 rd0_int vss vss vddd vddd rd0 sky130_fd_sc_hd__buf_2
xout_rd1 rd1_int vss vss vddd vddd rd1 sky130_fd_sc_hd__buf_2
xout_out_valid out_valid_int vss vss vddd vddd out_valid sky130_fd_sc_hd__buf_2
* inv_2 matches buf_2 drive for the sampler complements
xout_rd0_b rd0_int vss vss vddd vddd rd0_b sky130_fd_sc_hd__inv_2
xout_rd1_b rd1_int vss vss vddd vddd rd1_b sky130_fd_sc_hd__inv_2

* bridge timing
* the kit cells carry the real pin delays, so each adc_bridge adds only 20 ps of
* flop input skew. the d_cosim delay stands for an hd flop's clock-to-q (about 300 ps
* at tt) and the dac_bridge edges for an internal gate output (80 ps). the 1 ns
* defaults would move code_a past the end of phase_b, which latches it.
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=300p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=80p t_fall=80p
.ends
