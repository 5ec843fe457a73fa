pulse_gap: clock path to switch gates, gap, pulse widths and stray pulses

* supplies, one per block for the current figures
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

* sequencer outputs, code_a after the falling clock edge, code_b after the rising one
vin_a_c0 in_a_c0 0 pwl(0.000n {1*vddd} 3.840n {1*vddd} 3.940n {1*vddd} 8.840n {1*vddd} 8.940n {1*vddd} 13.840n {1*vddd} 13.940n {1*vddd} 18.840n {1*vddd} 18.940n {0*vddd} 23.840n {0*vddd} 23.940n {0*vddd} 28.840n {0*vddd} 28.940n {1*vddd} 33.840n {1*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {1*vddd} 43.840n {1*vddd} 43.940n {1*vddd})
xbuf_a_c0 in_a_c0 0 0 vddd_seq vddd_seq a_c0 sky130_fd_sc_hd__buf_2
vin_a_c1 in_a_c1 0 pwl(0.000n {1*vddd} 3.840n {1*vddd} 3.940n {1*vddd} 8.840n {1*vddd} 8.940n {0*vddd} 13.840n {0*vddd} 13.940n {0*vddd} 18.840n {0*vddd} 18.940n {0*vddd} 23.840n {0*vddd} 23.940n {1*vddd} 28.840n {1*vddd} 28.940n {1*vddd} 33.840n {1*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {0*vddd} 43.840n {0*vddd} 43.940n {0*vddd})
xbuf_a_c1 in_a_c1 0 0 vddd_seq vddd_seq a_c1 sky130_fd_sc_hd__buf_2
vin_a_c2 in_a_c2 0 pwl(0.000n {1*vddd} 3.840n {1*vddd} 3.940n {1*vddd} 8.840n {1*vddd} 8.940n {0*vddd} 13.840n {0*vddd} 13.940n {0*vddd} 18.840n {0*vddd} 18.940n {0*vddd} 23.840n {0*vddd} 23.940n {1*vddd} 28.840n {1*vddd} 28.940n {1*vddd} 33.840n {1*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {0*vddd} 43.840n {0*vddd} 43.940n {0*vddd})
xbuf_a_c2 in_a_c2 0 0 vddd_seq vddd_seq a_c2 sky130_fd_sc_hd__buf_2
vin_a_c3 in_a_c3 0 pwl(0.000n {1*vddd} 3.840n {1*vddd} 3.940n {1*vddd} 8.840n {1*vddd} 8.940n {0*vddd} 13.840n {0*vddd} 13.940n {0*vddd} 18.840n {0*vddd} 18.940n {0*vddd} 23.840n {0*vddd} 23.940n {1*vddd} 28.840n {1*vddd} 28.940n {1*vddd} 33.840n {1*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {0*vddd} 43.840n {0*vddd} 43.940n {0*vddd})
xbuf_a_c3 in_a_c3 0 0 vddd_seq vddd_seq a_c3 sky130_fd_sc_hd__buf_2
vin_a_c4 in_a_c4 0 pwl(0.000n {1*vddd} 3.840n {1*vddd} 3.940n {1*vddd} 8.840n {1*vddd} 8.940n {0*vddd} 13.840n {0*vddd} 13.940n {0*vddd} 18.840n {0*vddd} 18.940n {0*vddd} 23.840n {0*vddd} 23.940n {1*vddd} 28.840n {1*vddd} 28.940n {1*vddd} 33.840n {1*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {0*vddd} 43.840n {0*vddd} 43.940n {0*vddd})
xbuf_a_c4 in_a_c4 0 0 vddd_seq vddd_seq a_c4 sky130_fd_sc_hd__buf_2
vin_a_c5 in_a_c5 0 pwl(0.000n {1*vddd} 3.840n {1*vddd} 3.940n {1*vddd} 8.840n {1*vddd} 8.940n {1*vddd} 13.840n {1*vddd} 13.940n {0*vddd} 18.840n {0*vddd} 18.940n {1*vddd} 23.840n {1*vddd} 23.940n {1*vddd} 28.840n {1*vddd} 28.940n {1*vddd} 33.840n {1*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {1*vddd} 43.840n {1*vddd} 43.940n {1*vddd})
xbuf_a_c5 in_a_c5 0 0 vddd_seq vddd_seq a_c5 sky130_fd_sc_hd__buf_2
vin_a_sgn in_a_sgn 0 pwl(0.000n {0*vddd} 3.840n {0*vddd} 3.940n {1*vddd} 8.840n {1*vddd} 8.940n {0*vddd} 13.840n {0*vddd} 13.940n {1*vddd} 18.840n {1*vddd} 18.940n {0*vddd} 23.840n {0*vddd} 23.940n {1*vddd} 28.840n {1*vddd} 28.940n {0*vddd} 33.840n {0*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {0*vddd} 43.840n {0*vddd} 43.940n {1*vddd})
xbuf_a_sgn in_a_sgn 0 0 vddd_seq vddd_seq a_sgn sky130_fd_sc_hd__buf_2
vin_a_sel in_a_sel 0 pwl(0.000n {0*vddd} 3.840n {0*vddd} 3.940n {0*vddd} 8.840n {0*vddd} 8.940n {1*vddd} 13.840n {1*vddd} 13.940n {1*vddd} 18.840n {1*vddd} 18.940n {0*vddd} 23.840n {0*vddd} 23.940n {0*vddd} 28.840n {0*vddd} 28.940n {1*vddd} 33.840n {1*vddd} 33.940n {1*vddd} 38.840n {1*vddd} 38.940n {0*vddd} 43.840n {0*vddd} 43.940n {0*vddd})
xbuf_a_sel in_a_sel 0 0 vddd_seq vddd_seq a_sel sky130_fd_sc_hd__buf_2
vin_b_c0 in_b_c0 0 pwl(0.000n {1*vddd} 6.340n {1*vddd} 6.440n {1*vddd} 11.340n {1*vddd} 11.440n {1*vddd} 16.340n {1*vddd} 16.440n {0*vddd} 21.340n {0*vddd} 21.440n {1*vddd} 26.340n {1*vddd} 26.440n {0*vddd} 31.340n {0*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {1*vddd} 41.340n {1*vddd} 41.440n {1*vddd} 46.340n {1*vddd} 46.440n {1*vddd})
xbuf_b_c0 in_b_c0 0 0 vddd_seq vddd_seq b_c0 sky130_fd_sc_hd__buf_2
vin_b_c1 in_b_c1 0 pwl(0.000n {1*vddd} 6.340n {1*vddd} 6.440n {1*vddd} 11.340n {1*vddd} 11.440n {0*vddd} 16.340n {0*vddd} 16.440n {1*vddd} 21.340n {1*vddd} 21.440n {0*vddd} 26.340n {0*vddd} 26.440n {0*vddd} 31.340n {0*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {1*vddd} 41.340n {1*vddd} 41.440n {0*vddd} 46.340n {0*vddd} 46.440n {0*vddd})
xbuf_b_c1 in_b_c1 0 0 vddd_seq vddd_seq b_c1 sky130_fd_sc_hd__buf_2
vin_b_c2 in_b_c2 0 pwl(0.000n {1*vddd} 6.340n {1*vddd} 6.440n {1*vddd} 11.340n {1*vddd} 11.440n {0*vddd} 16.340n {0*vddd} 16.440n {1*vddd} 21.340n {1*vddd} 21.440n {0*vddd} 26.340n {0*vddd} 26.440n {0*vddd} 31.340n {0*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {1*vddd} 41.340n {1*vddd} 41.440n {0*vddd} 46.340n {0*vddd} 46.440n {0*vddd})
xbuf_b_c2 in_b_c2 0 0 vddd_seq vddd_seq b_c2 sky130_fd_sc_hd__buf_2
vin_b_c3 in_b_c3 0 pwl(0.000n {1*vddd} 6.340n {1*vddd} 6.440n {1*vddd} 11.340n {1*vddd} 11.440n {0*vddd} 16.340n {0*vddd} 16.440n {1*vddd} 21.340n {1*vddd} 21.440n {0*vddd} 26.340n {0*vddd} 26.440n {0*vddd} 31.340n {0*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {1*vddd} 41.340n {1*vddd} 41.440n {0*vddd} 46.340n {0*vddd} 46.440n {0*vddd})
xbuf_b_c3 in_b_c3 0 0 vddd_seq vddd_seq b_c3 sky130_fd_sc_hd__buf_2
vin_b_c4 in_b_c4 0 pwl(0.000n {1*vddd} 6.340n {1*vddd} 6.440n {1*vddd} 11.340n {1*vddd} 11.440n {0*vddd} 16.340n {0*vddd} 16.440n {1*vddd} 21.340n {1*vddd} 21.440n {0*vddd} 26.340n {0*vddd} 26.440n {0*vddd} 31.340n {0*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {1*vddd} 41.340n {1*vddd} 41.440n {0*vddd} 46.340n {0*vddd} 46.440n {0*vddd})
xbuf_b_c4 in_b_c4 0 0 vddd_seq vddd_seq b_c4 sky130_fd_sc_hd__buf_2
vin_b_c5 in_b_c5 0 pwl(0.000n {1*vddd} 6.340n {1*vddd} 6.440n {1*vddd} 11.340n {1*vddd} 11.440n {1*vddd} 16.340n {1*vddd} 16.440n {1*vddd} 21.340n {1*vddd} 21.440n {0*vddd} 26.340n {0*vddd} 26.440n {1*vddd} 31.340n {1*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {1*vddd} 41.340n {1*vddd} 41.440n {1*vddd} 46.340n {1*vddd} 46.440n {1*vddd})
xbuf_b_c5 in_b_c5 0 0 vddd_seq vddd_seq b_c5 sky130_fd_sc_hd__buf_2
vin_b_sgn in_b_sgn 0 pwl(0.000n {1*vddd} 6.340n {1*vddd} 6.440n {0*vddd} 11.340n {0*vddd} 11.440n {1*vddd} 16.340n {1*vddd} 16.440n {0*vddd} 21.340n {0*vddd} 21.440n {1*vddd} 26.340n {1*vddd} 26.440n {0*vddd} 31.340n {0*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {0*vddd} 41.340n {0*vddd} 41.440n {1*vddd} 46.340n {1*vddd} 46.440n {0*vddd})
xbuf_b_sgn in_b_sgn 0 0 vddd_seq vddd_seq b_sgn sky130_fd_sc_hd__buf_2
vin_b_sel in_b_sel 0 pwl(0.000n {0*vddd} 6.340n {0*vddd} 6.440n {0*vddd} 11.340n {0*vddd} 11.440n {1*vddd} 16.340n {1*vddd} 16.440n {1*vddd} 21.340n {1*vddd} 21.440n {0*vddd} 26.340n {0*vddd} 26.440n {0*vddd} 31.340n {0*vddd} 31.440n {1*vddd} 36.340n {1*vddd} 36.440n {1*vddd} 41.340n {1*vddd} 41.440n {0*vddd} 46.340n {0*vddd} 46.440n {0*vddd})
xbuf_b_sel in_b_sel 0 0 vddd_seq vddd_seq b_sel sky130_fd_sc_hd__buf_2

* klu with device bypass, a quarter less cpu for the same gap and widths within 0.1 ps
* (see doc/notes/simulation-time.md)
.options klu bypass=1
* source stepping only: gmin stepping ended in a false operating point at tt and -40 C, with nbias
* near ground, which started the clock about 10 ns late
.options gminsteps=0
* 20 ps steps move the gap by 2 ps and the width difference by 0.2 ps against 10 ps, for about
* 40 % less cpu (see doc/notes/simulation-time.md)
.tran 20p 48.0n

.control
set num_threads=1
save v(phase_a) v(phase_b) v(a_s0) v(a_x0) v(a_s5) v(a_x5) v(b_s0) v(b_x0) v(b_s5) v(b_x5) v(clk) v(clk_b) v(a_lsel) v(a_lsel_b) v(b_lsel) v(b_lsel_b)
+ i(vvdda_clock) i(vvddd_clock) i(vvddd_gap) i(vvddd_drv_a) i(vvddd_drv_b) i(vvdda_dac) vddd_gap
run

* envelopes of the largest and smallest branch
let half = v(vddd_gap)[0]/2
let ga0 = (v(a_s0)+v(a_x0)+abs(v(a_s0)-v(a_x0)))/2
let ga5 = (v(a_s5)+v(a_x5)+abs(v(a_s5)-v(a_x5)))/2
let gb0 = (v(b_s0)+v(b_x0)+abs(v(b_s0)-v(b_x0)))/2
let gb5 = (v(b_s5)+v(b_x5)+abs(v(b_s5)-v(b_x5)))/2
let ga = (ga0+ga5+abs(ga0-ga5))/2
let gb = (gb0+gb5+abs(gb0-gb5))/2

* gap and width over cycles 2 to 8
let gap = 1
let width_a = 0
let width_b = 0
let count = 0
let missing = 0
let k = 2
while k <= 8
  let ta = k*5e-9
  let ra = -1
  let fa = -1
  let rb = -1
  let fb = -1
  let nra = -1
  meas tran ra when ga=$&half rise=1 td=$&ta
  meas tran fa when ga=$&half fall=1 td=$&ra
  meas tran rb when gb=$&half rise=1 td=$&fa
  meas tran fb when gb=$&half fall=1 td=$&rb
  meas tran nra when ga=$&half rise=1 td=$&fb
  if ra < 0 | fa < 0 | rb < 0 | fb < 0 | nra < 0
    let missing = missing + 1
  end
  if rb - fa < gap
    let gap = rb - fa
  end
  if nra - fb < gap
    let gap = nra - fb
  end
  let width_a = width_a + fa - ra
  let width_b = width_b + fb - rb
  let count = count + 1
  let k = k + 1
end

* gate pulses rising outside their own phase
let last = length(ga) - 1
let stray = 0
let up = (v(a_s0)[1,last] gt half) * (v(a_s0)[0,last-1] le half)
let out = up * (v(phase_a)[1,last] lt half)
let stray = stray + mean(out)*length(out)
let up = (v(a_x0)[1,last] gt half) * (v(a_x0)[0,last-1] le half)
let out = up * (v(phase_a)[1,last] lt half)
let stray = stray + mean(out)*length(out)
let up = (v(a_s5)[1,last] gt half) * (v(a_s5)[0,last-1] le half)
let out = up * (v(phase_a)[1,last] lt half)
let stray = stray + mean(out)*length(out)
let up = (v(a_x5)[1,last] gt half) * (v(a_x5)[0,last-1] le half)
let out = up * (v(phase_a)[1,last] lt half)
let stray = stray + mean(out)*length(out)
let up = (v(b_s0)[1,last] gt half) * (v(b_s0)[0,last-1] le half)
let out = up * (v(phase_b)[1,last] lt half)
let stray = stray + mean(out)*length(out)
let up = (v(b_x0)[1,last] gt half) * (v(b_x0)[0,last-1] le half)
let out = up * (v(phase_b)[1,last] lt half)
let stray = stray + mean(out)*length(out)
let up = (v(b_s5)[1,last] gt half) * (v(b_s5)[0,last-1] le half)
let out = up * (v(phase_b)[1,last] lt half)
let stray = stray + mean(out)*length(out)
let up = (v(b_x5)[1,last] gt half) * (v(b_x5)[0,last-1] le half)
let out = up * (v(phase_b)[1,last] lt half)
let stray = stray + mean(out)*length(out)

* select break before make
let overlap_a = (v(a_lsel) gt half) * (v(a_lsel_b) gt half)
let overlap_b = (v(b_lsel) gt half) * (v(b_lsel_b) gt half)
let sel_overlap = mean(overlap_a)*length(overlap_a) + mean(overlap_b)*length(overlap_b)

* clock duty at the gap generator input
meas tran clk_r1 when v(clk)=$&half rise=3
meas tran clk_f1 when v(clk)=$&half fall=3
meas tran clk_r2 when v(clk)=$&half rise=7
let duty_pct = 100*(clk_f1 - clk_r1)/((clk_r2 - clk_r1)/4)

* supply currents, running, over four cycles
meas tran i_clock_vdda_ua_raw avg i(vvdda_clock) from=20n to=40n
meas tran i_clock_vddd_ua_raw avg i(vvddd_clock) from=20n to=40n
meas tran i_gap_vddd_ua_raw avg i(vvddd_gap) from=20n to=40n
meas tran i_driver_a_vddd_ua_raw avg i(vvddd_drv_a) from=20n to=40n
meas tran i_driver_b_vddd_ua_raw avg i(vvddd_drv_b) from=20n to=40n
let i_clock_vdda_ua = -1e6*i_clock_vdda_ua_raw
let i_clock_vddd_ua = -1e6*i_clock_vddd_ua_raw
let i_gap_vddd_ua = -1e6*i_gap_vddd_ua_raw
let i_driver_a_vddd_ua = -1e6*i_driver_a_vddd_ua_raw
let i_driver_b_vddd_ua = -1e6*i_driver_b_vddd_ua_raw
let clock_mw = (i_clock_vdda_ua*v(vddd_gap)[0] + (i_clock_vddd_ua + i_gap_vddd_ua)*v(vddd_gap)[0])/1000
let driver_mw = (i_driver_a_vddd_ua + i_driver_b_vddd_ua)*v(vddd_gap)[0]/1000

let gap_ps = 1e12*gap
let width_a_ps = 1e12*width_a/count
let width_b_ps = 1e12*width_b/count
let width_diff_ps = width_a_ps - width_b_ps
let width_mismatch_ps = abs(width_diff_ps)
let stray_pulses = stray

* a negative figure fails both its min and its max row
if missing > 0
  echo measure failed in $&missing cycles
  let gap_ps = -1
  let width_mismatch_ps = -1
end
print gap_ps
print width_a_ps
print width_b_ps
print width_diff_ps
print width_mismatch_ps
print stray_pulses
print sel_overlap
print duty_pct
print i_clock_vdda_ua
print i_clock_vddd_ua
print i_gap_vddd_ua
print i_driver_a_vddd_ua
print i_driver_b_vddd_ua
print clock_mw
print driver_mw
.endc
.end
