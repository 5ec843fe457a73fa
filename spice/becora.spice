.subckt becora inp inn outp outn out_valid clkp clkn vcm ibias rst_n run tap_we tap_addr0 tap_addr1 tap_addr2
+ tap_addr3 tap_addr4 tap_data0 tap_data1 tap_data2 tap_data3 tap_data4 tap_data5 tap_data6 vdda
+ vddd vss

* clock path
xclock clkp clkn ibias nbias clk2x clk2x_b vdda vddd vss cml_buffer
xdivider clk2x clk2x_b rst_n clk clk_b clk_dig vddd vss clock_divider
xphase clk clk_b phase_a phase_b vddd vss nonoverlap

* sequencer and its standard-cell interface
xseq clk_dig rst_n run tap_we tap_addr0 tap_addr1 tap_addr2 tap_addr3 tap_addr4 tap_data0 tap_data1
+ tap_data2 tap_data3 tap_data4 tap_data5 tap_data6 code_a0 code_a1 code_a2 code_a3 code_a4
+ code_a5 code_a6 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 sel_a sel_b rst0 rst1
+ rd0 rd0_b rd1 rd1_b out_valid vddd vss sequencer_io

* switch drivers
xdrive_a phase_a phase_b code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6 sel_a a_s0 a_s0_b a_x0
+ a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4
+ a_x4_b a_s5 a_s5_b a_x5 a_x5_b a_sel a_sel_b a_lrst vddd vss rz_driver
xdrive_b phase_b phase_a code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 sel_b b_s0 b_s0_b b_x0
+ b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4
+ b_x4_b b_s5 b_s5_b b_x5 b_x5_b b_sel b_sel_b b_lrst vddd vss rz_driver

* signal path
xdac inp inn dap dan dbp dbn a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b
+ a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b b_s0 b_s0_b b_x0 b_x0_b
+ b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b
+ b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_pair
xcaps dap dan dbp dbn a_sel a_sel_b b_sel b_sel_b a_lrst b_lrst rst0 rst1 c0p c0n c1p c1n vcm vddd vss pingpong
xread c0p c0n c1p c1n rd0 rd0_b rd1 rd1_b gp gn vcm vddd vss sampler
xbuffer gp gn outp outn nbias vdda vss output_buffer

* wire load estimates
* phases cross the driver row, about 150 um of metal 2 each
cw_phase_a phase_a vss 25f
cw_phase_b phase_b vss 25f
* code and select lines from the logic edge, about 60 um each
cw_code_a0 code_a0 vss 10f
cw_code_b0 code_b0 vss 10f
cw_code_a1 code_a1 vss 10f
cw_code_b1 code_b1 vss 10f
cw_code_a2 code_a2 vss 10f
cw_code_b2 code_b2 vss 10f
cw_code_a3 code_a3 vss 10f
cw_code_b3 code_b3 vss 10f
cw_code_a4 code_a4 vss 10f
cw_code_b4 code_b4 vss 10f
cw_code_a5 code_a5 vss 10f
cw_code_b5 code_b5 vss 10f
cw_code_a6 code_a6 vss 10f
cw_code_b6 code_b6 vss 10f
cw_sel_a sel_a vss 10f
cw_sel_b sel_b vss 10f
* read-out, reset and clock lines, about 100 um each
cw_rd0 rd0 vss 15f
cw_rd0_b rd0_b vss 15f
cw_rd1 rd1 vss 15f
cw_rd1_b rd1_b vss 15f
cw_rst0 rst0 vss 15f
cw_rst1 rst1 vss 15f
cw_a_lrst a_lrst vss 15f
cw_b_lrst b_lrst vss 15f
cw_clk_dig clk_dig vss 15f
* cap set to sampler and follower gates, about 50 um each
cw_c0p c0p vss 8f
cw_c0n c0n vss 8f
cw_c1p c1p vss 8f
cw_c1n c1n vss 8f
cw_gp gp vss 8f
cw_gn gn vss 8f
.ends becora
