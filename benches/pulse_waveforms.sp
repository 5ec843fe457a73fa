pulse_waveforms: switch-gate pulses of both DACs and the clock, written for the datasheet

* supplies, one per block
vvdda_clock vdda_clock 0 {vdd}
vvdda_dac vdda_dac 0 {vdd}
vvddd_clock vddd_clock 0 {vddd}
vvddd_gap vddd_gap 0 {vddd}
vvddd_drv_a vddd_drv_a 0 {vddd}
vvddd_drv_b vddd_drv_b 0 {vddd}
vvddd_seq vddd_seq 0 {vddd}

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
ibias vdda_clock ibias 20u

* clock path
xclock clkp clkn ibias nbias clk2x clk2x_b vdda_clock vddd_clock 0 cml_buffer
xdivider clk2x clk2x_b rst_n clk clk_b clk_dig vddd_clock 0 clock_divider
xsequencer_clock clk_dig 0 0 vddd_seq vddd_seq clk_seq sky130_fd_sc_hd__buf_2
xgap clk clk_b phase_a phase_b vddd_gap 0 nonoverlap
xdriver_a phase_a phase_b a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_sgn a_sel
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b a_lsel a_lsel_b a_lrst vddd_drv_a 0 rz_driver
xdriver_b phase_b phase_a b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 b_sgn b_sel
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b b_lsel b_lsel_b b_lrst vddd_drv_b 0 rz_driver

* switch load, input and outputs held at mid supply
xdac inp inn dap dan dbp dbn
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b vdda_dac 0 rdac_pair
vcm cm_src 0 0.9
rinp cm_src inp 50
rinn cm_src inn 50
rdap cm_src dap 50
rdan cm_src dan 50
rdbp cm_src dbp 50
rdbn cm_src dbn 50

* select switch gate load, 2 x 48 um lvt per line
xload_a_lsel_0 0 a_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_a_lsel_1 0 a_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_a_lsel_b_0 0 a_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_a_lsel_b_1 0 a_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_0 0 b_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_1 0 b_lsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_b_0 0 b_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_b_lsel_b_1 0 b_lsel_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* line reset gate load, 2 x 20 um lvt per driver
xload_a_lrst_0 0 a_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_a_lrst_1 0 a_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_b_lrst_0 0 b_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_b_lrst_1 0 b_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sequencer outputs held at code +63 with cap set 0 selected, so the straight gates of every
* branch pulse in every cycle of their own phase
vin_a_c0 in_a_c0 0 {vddd}
xbuf_a_c0 in_a_c0 0 0 vddd_seq vddd_seq a_c0 sky130_fd_sc_hd__buf_2
vin_a_c1 in_a_c1 0 {vddd}
xbuf_a_c1 in_a_c1 0 0 vddd_seq vddd_seq a_c1 sky130_fd_sc_hd__buf_2
vin_a_c2 in_a_c2 0 {vddd}
xbuf_a_c2 in_a_c2 0 0 vddd_seq vddd_seq a_c2 sky130_fd_sc_hd__buf_2
vin_a_c3 in_a_c3 0 {vddd}
xbuf_a_c3 in_a_c3 0 0 vddd_seq vddd_seq a_c3 sky130_fd_sc_hd__buf_2
vin_a_c4 in_a_c4 0 {vddd}
xbuf_a_c4 in_a_c4 0 0 vddd_seq vddd_seq a_c4 sky130_fd_sc_hd__buf_2
vin_a_c5 in_a_c5 0 {vddd}
xbuf_a_c5 in_a_c5 0 0 vddd_seq vddd_seq a_c5 sky130_fd_sc_hd__buf_2
vin_a_sgn in_a_sgn 0 0
xbuf_a_sgn in_a_sgn 0 0 vddd_seq vddd_seq a_sgn sky130_fd_sc_hd__buf_2
vin_a_sel in_a_sel 0 0
xbuf_a_sel in_a_sel 0 0 vddd_seq vddd_seq a_sel sky130_fd_sc_hd__buf_2
vin_b_c0 in_b_c0 0 {vddd}
xbuf_b_c0 in_b_c0 0 0 vddd_seq vddd_seq b_c0 sky130_fd_sc_hd__buf_2
vin_b_c1 in_b_c1 0 {vddd}
xbuf_b_c1 in_b_c1 0 0 vddd_seq vddd_seq b_c1 sky130_fd_sc_hd__buf_2
vin_b_c2 in_b_c2 0 {vddd}
xbuf_b_c2 in_b_c2 0 0 vddd_seq vddd_seq b_c2 sky130_fd_sc_hd__buf_2
vin_b_c3 in_b_c3 0 {vddd}
xbuf_b_c3 in_b_c3 0 0 vddd_seq vddd_seq b_c3 sky130_fd_sc_hd__buf_2
vin_b_c4 in_b_c4 0 {vddd}
xbuf_b_c4 in_b_c4 0 0 vddd_seq vddd_seq b_c4 sky130_fd_sc_hd__buf_2
vin_b_c5 in_b_c5 0 {vddd}
xbuf_b_c5 in_b_c5 0 0 vddd_seq vddd_seq b_c5 sky130_fd_sc_hd__buf_2
vin_b_sgn in_b_sgn 0 0
xbuf_b_sgn in_b_sgn 0 0 vddd_seq vddd_seq b_sgn sky130_fd_sc_hd__buf_2
vin_b_sel in_b_sel 0 0
xbuf_b_sel in_b_sel 0 0 vddd_seq vddd_seq b_sel sky130_fd_sc_hd__buf_2

* source stepping only: gmin stepping ended in a false operating point at tt and -40 C, with nbias
* near ground, which started the clock about 10 ns late
.options gminsteps=0
.tran 10p 28n

.control
set num_threads=1
set wr_singlescale
save v(a_s5) v(b_s5) v(clk) v(vddd_gap)
run
wrdata pulses.dat v(a_s5) v(b_s5) v(clk)

* least gap on branch 5 over cycles 2 to 4, for the plot's own figure to be checked against
let half = v(vddd_gap)[0]/2
let gap = 1
let missing = 0
let k = 2
while k <= 4
  let ta = k*5e-9
  let ra = -1
  let fa = -1
  let rb = -1
  let fb = -1
  let nra = -1
  meas tran ra when v(a_s5)=$&half rise=1 td=$&ta
  meas tran fa when v(a_s5)=$&half fall=1 td=$&ra
  meas tran rb when v(b_s5)=$&half rise=1 td=$&fa
  meas tran fb when v(b_s5)=$&half fall=1 td=$&rb
  meas tran nra when v(a_s5)=$&half rise=1 td=$&fb
  if ra < 0 | fa < 0 | rb < 0 | fb < 0 | nra < 0
    let missing = missing + 1
  end
  if rb - fa < gap
    let gap = rb - fa
  end
  if nra - fb < gap
    let gap = nra - fb
  end
  let k = k + 1
end
let branch5_gap_ps = 1e12*gap
if missing > 0
  echo measure failed in $&missing cycles
  let branch5_gap_ps = -1
end
print branch5_gap_ps
.endc
.end
