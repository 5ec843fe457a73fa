clock_delays: clock and phase delays and the rz_driver latch window, for the sequencer constraints

* times are printed in ns from the rising clkp/clkn crossing that starts the measured half cycle

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vcm_src vcm 0 0.55

* 400 MHz clock, 400 mVpp differential, 50 ohm per side, rising crossings at 0.5 ns + k 2.5 ns
.param duty=0.5 tedge=80p
.param tramp={tedge/0.8}
vclkp clkp_src 0 pulse({0.9-0.1} {0.9+0.1} {0.5n-tramp/2} {tramp} {tramp} {duty*2.5n-tramp} 2.5n)
vclkn clkn_src 0 pulse({0.9+0.1} {0.9-0.1} {0.5n-tramp/2} {tramp} {tramp} {duty*2.5n-tramp} 2.5n)
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* the divider starts on the first rising input edge after rst_n rises
vrst_n rst_n_src 0 pwl(0 0 0.15n 0 0.2n {vddd})
rrst_n rst_n_src rst_n 50
ibias vdda ibias 20u

* clock path, with the sequencer clock input buffer and the wire estimates of the top level
xclock clkp clkn ibias nbias clk2x clk2x_b vdda vddd 0 cml_buffer
xdivider clk2x clk2x_b rst_n clk clk_b clk_dig vddd 0 clock_divider
cw_clk_dig clk_dig 0 15f
xin_clk_dig clk_dig 0 0 vddd vddd clk_seq sky130_fd_sc_hd__buf_1
* the routed clock port drives one root buffer of the tree and its wire
xclock_root clk_seq 0 0 vddd vddd clock_root sky130_fd_sc_hd__buf_2
cw_clk_seq clk_seq 0 5f
xgap clk clk_b phase_a phase_b vddd 0 nonoverlap
cw_phase_a phase_a 0 25f
cw_phase_b phase_b 0 25f

* both switch drivers onto the rdac pair
xdrive_a phase_a phase_b a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_sgn a_sel
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b a_lsel a_lsel_b a_lrst vddd 0 rz_driver
xdrive_b phase_b phase_a b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 b_sgn b_sel
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b b_lsel b_lsel_b b_lrst vddd 0 rz_driver
xdac inp inn dap dan dbp dbn
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b vdda 0 rdac_pair
rinp vcm inp 50
rinn vcm inn 50
rdap vcm dap 50
rdan vcm dan 50
rdbp vcm dbp 50
rdbn vcm dbn 50

* code lines: the tested bits of dac a move at tdata_rise (bit 5 up) and tdata_fall (bit 4 down),
* the other lines hold a full positive code so that branch 5 of both dacs pulses
vd_rise d_rise 0 pwl(0 0 {tdata_rise} 0 {tdata_rise+50p} {vddd})
vd_fall d_fall 0 pwl(0 {vddd} {tdata_fall} {vddd} {tdata_fall+50p} 0)
vd_high d_high 0 {vddd}
vd_low d_low 0 0
xcell_rise d_rise 0 0 vddd vddd q_rise sky130_fd_sc_hd__buf_1
xcell_fall d_fall 0 0 vddd vddd q_fall sky130_fd_sc_hd__buf_1
xout_a_c5 q_rise 0 0 vddd vddd a_c5 sky130_fd_sc_hd__buf_2
xout_a_c4 q_fall 0 0 vddd vddd a_c4 sky130_fd_sc_hd__buf_2
cw_a_c5 a_c5 0 10f
cw_a_c4 a_c4 0 10f
xout_a_c0 d_high 0 0 vddd vddd a_c0 sky130_fd_sc_hd__buf_2
xout_a_c1 d_high 0 0 vddd vddd a_c1 sky130_fd_sc_hd__buf_2
xout_a_c2 d_high 0 0 vddd vddd a_c2 sky130_fd_sc_hd__buf_2
xout_a_c3 d_high 0 0 vddd vddd a_c3 sky130_fd_sc_hd__buf_2
xout_a_sgn d_low 0 0 vddd vddd a_sgn sky130_fd_sc_hd__buf_2
cw_a_sel a_sel 0 10f

* dac a's select moves early in phase_b, so its break, line reset and make run in the open latch
vd_sel d_sel 0 pwl(0 0 9.6n 0 9.65n {vddd})
xcell_sel d_sel 0 0 vddd vddd q_sel sky130_fd_sc_hd__buf_1
xout_a_sel q_sel 0 0 vddd vddd a_sel sky130_fd_sc_hd__buf_2

* select and line-reset gate loads, 2 x 48 um and 2 x 20 um lvt per line
xload_a_lsel_0 0 a_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_a_lsel_1 0 a_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_a_lsel_b_0 0 a_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_a_lsel_b_1 0 a_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_0 0 b_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_1 0 b_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_b_0 0 b_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_b_1 0 b_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_a_lrst_0 0 a_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_a_lrst_1 0 a_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_b_lrst_0 0 b_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_b_lrst_1 0 b_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout_b_c0 d_high 0 0 vddd vddd b_c0 sky130_fd_sc_hd__buf_2
xout_b_c1 d_high 0 0 vddd vddd b_c1 sky130_fd_sc_hd__buf_2
xout_b_c2 d_high 0 0 vddd vddd b_c2 sky130_fd_sc_hd__buf_2
xout_b_c3 d_high 0 0 vddd vddd b_c3 sky130_fd_sc_hd__buf_2
xout_b_c4 d_high 0 0 vddd vddd b_c4 sky130_fd_sc_hd__buf_2
xout_b_c5 d_high 0 0 vddd vddd b_c5 sky130_fd_sc_hd__buf_2
xout_b_sgn d_low 0 0 vddd vddd b_sgn sky130_fd_sc_hd__buf_2
xout_b_sel d_low 0 0 vddd vddd b_sel sky130_fd_sc_hd__buf_2

* read-out and reset lines, driven like the code lines
xcell_rd0 d_rise 0 0 vddd vddd q_rd0 sky130_fd_sc_hd__buf_1
xout_rd0 q_rd0 0 0 vddd vddd rd0 sky130_fd_sc_hd__buf_2
xout_rd0_b q_rd0 0 0 vddd vddd rd0_b sky130_fd_sc_hd__inv_2
cw_rd0 rd0 0 15f
cw_rd0_b rd0_b 0 15f
xread vcm vcm vcm vcm rd0 rd0_b d_low d_high vcm vcm vcm vddd 0 sampler
xcell_rst0 d_rise 0 0 vddd vddd q_rst0 sky130_fd_sc_hd__buf_1
xout_rst0 q_rst0 0 0 vddd vddd rst0 sky130_fd_sc_hd__buf_2
cw_rst0 rst0 0 15f
xload_rst0_p vcm rst0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_rst0_n vcm rst0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dac a's edges follow the rising crossing near 10.54 ns, dac b's the falling one before it
.param tdata_rise=20n tdata_fall=20n
.csparam tref=10.54n

* source stepping only: gmin stepping ended in a false operating point at tt and -40 C, with nbias
* near ground, which started the clock about 10 ns late
.options klu gminsteps=0
.tran 10p 12.6n

.control
set num_threads=1
save v(a_sel) v(a_lsel) v(vddd) v(clkp) v(clkn) v(clk_seq) v(phase_a) v(phase_b) v(xdrive_a.en) v(xdrive_b.en) v(b_s5) v(a_c5) v(a_c4)
+ v(xdrive_a.qc5) v(xdrive_a.qc4) v(q_rise) v(q_fall) v(q_rd0) v(q_rst0) v(rd0) v(rst0)
run
let half = v(vddd)[0]/2
let low = 0.2*v(vddd)[0]
let high = 0.8*v(vddd)[0]

* clock and phase edges, with the data far from them
let start = tref - 1n
meas tran ref_rise when v(clkp)=v(clkn) rise=1 td=$&start
let early = ref_rise - 3n
meas tran ref_fall when v(clkp)=v(clkn) rise=1 td=$&early
meas tran pin_rise when v(clk_seq)=$&half rise=1 td=$&ref_rise
meas tran pin_fall when v(clk_seq)=$&half fall=1 td=$&ref_fall
meas tran pin_rise_20 when v(clk_seq)=$&low rise=1 td=$&ref_rise
meas tran pin_rise_80 when v(clk_seq)=$&high rise=1 td=$&ref_rise
meas tran pin_fall_80 when v(clk_seq)=$&high fall=1 td=$&ref_fall
meas tran pin_fall_20 when v(clk_seq)=$&low fall=1 td=$&ref_fall
meas tran close_a when v(xdrive_a.en)=$&half fall=1 td=$&ref_rise
meas tran close_b when v(xdrive_b.en)=$&half fall=1 td=$&ref_fall
meas tran start_a when v(phase_a)=$&half rise=1 td=$&ref_rise
meas tran start_b when v(phase_b)=$&half rise=1 td=$&ref_fall
meas tran end_b when v(b_s5)=$&half fall=1 td=$&ref_rise
meas tran select_in when v(a_sel)=$&half rise=1
meas tran select_made when v(a_lsel)=$&half rise=1 td=$&select_in
let clock_rise_ns = 1e9*(pin_rise - ref_rise)
let clock_fall_ns = 1e9*(pin_fall - ref_fall)
let clock_rise_slew_ns = 1e9*(pin_rise_80 - pin_rise_20)
let clock_fall_slew_ns = 1e9*(pin_fall_20 - pin_fall_80)
let close_a_ns = 1e9*(close_a - ref_rise)
let close_b_ns = 1e9*(close_b - ref_fall)
let pulse_a_start_ns = 1e9*(start_a - ref_rise)
let pulse_b_start_ns = 1e9*(start_b - ref_fall)
let pulse_b_end_ns = 1e9*(end_b - ref_rise)
let select_sequence_ns = 1e9*(select_made - select_in)

print clock_rise_ns
print clock_fall_ns
print clock_rise_slew_ns
print clock_fall_slew_ns
print close_a_ns
print close_b_ns
print pulse_a_start_ns
print pulse_b_start_ns
print pulse_b_end_ns
print select_sequence_ns

* latch window of dac a's code latches: bisection on the data edge around the closing edge,
* for a rising and a falling code bit; a bit that settles to its new value was captured
* every run makes a new plot, so the search keeps its state in variables
let check = close_a + 1n
set half_v = $&half
set check_v = $&check
set close_v = $&close_a
let bound = close_a - 1.2n
set rise_early = $&bound
set fall_early = $&bound
let bound = close_a + 0.2n
set rise_late = $&bound
set fall_late = $&bound
set step = 0
while $step < 7
  let try = ($rise_early + $rise_late)/2
  set try_rise = $&try
  let try = ($fall_early + $fall_late)/2
  set try_fall = $&try
  alterparam tdata_rise = $try_rise
  alterparam tdata_fall = $try_fall
  reset
  run
  meas tran at_q_rise when v(q_rise)=$half_v rise=1
  meas tran at_d_rise when v(a_c5)=$half_v rise=1
  meas tran at_q_fall when v(q_fall)=$half_v fall=1
  meas tran at_d_fall when v(a_c4)=$half_v fall=1
  meas tran at_q_rd when v(q_rd0)=$half_v rise=1
  meas tran at_rd when v(rd0)=$half_v rise=1
  meas tran at_q_rst when v(q_rst0)=$half_v rise=1
  meas tran at_rst when v(rst0)=$half_v rise=1
  meas tran new_rise find v(xdrive_a.qc5) at=$check_v
  meas tran new_fall find v(xdrive_a.qc4) at=$check_v
  if new_rise > $half_v
    set rise_early = $try_rise
    set latest_rise = $&at_d_rise
  else
    set rise_late = $try_rise
  end
  if new_fall < $half_v
    set fall_early = $try_fall
    set latest_fall = $&at_d_fall
  else
    set fall_late = $try_fall
  end
  let step_next = $step + 1
  set step = $&step_next
end

* an edge never captured leaves its variable unset, which stops the run here
let latch_setup_rise_ns = 1e9*($close_v - $latest_rise)
let latch_setup_fall_ns = 1e9*($close_v - $latest_fall)
let code_buffer_rise_ns = 1e9*(at_d_rise - at_q_rise)
let code_buffer_fall_ns = 1e9*(at_d_fall - at_q_fall)
let read_buffer_rise_ns = 1e9*(at_rd - at_q_rd)
let reset_buffer_rise_ns = 1e9*(at_rst - at_q_rst)
print latch_setup_rise_ns
print latch_setup_fall_ns
print code_buffer_rise_ns
print code_buffer_fall_ns
print read_buffer_rise_ns
print reset_buffer_rise_ns
.endc
.end
