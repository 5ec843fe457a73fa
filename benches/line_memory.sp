line_memory: change of a fresh window's cap set per volt of the sample before it, through the dac output lines

* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vlow zero 0 0
vref vcm_src 0 0.55
rvcm vcm_src vcm 10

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

* clock path
xclock clkp clkn ibias nbias clk2x clk2x_b vdda vddd 0 cml_buffer
xdivider clk2x clk2x_b rst_n clk clk_b clk_dig vddd 0 clock_divider
cw_clk_dig clk_dig 0 15f
xsequencer_clock clk_dig 0 0 vddd vddd clk_seq sky130_fd_sc_hd__buf_1
xgap clk clk_b phase_a phase_b vddd 0 nonoverlap
cw_phase_a phase_a 0 25f
cw_phase_b phase_b 0 25f

* input, vin in window 1 and zero after it, 50 ohm per side
* the step falls in the zero taps at the end of window 1, while both lines are still on cap set 0,
* because the off unit switches couple it onto whichever set the lines are on
.param vin=0.15
vinp inp_src 0 pwl(0 {0.55+vin/2} 83.04n {0.55+vin/2} 83.14n 0.55)
vinn inn_src 0 pwl(0 {0.55-vin/2} 83.04n {0.55-vin/2} 83.14n 0.55)
rinp inp_src inp 50
rinn inn_src inn 50

* sequencer lines through the kit cells, 0.8 ns after their clock edge
* the start cycle begins at 5.54 ns and window 1 at 10.54 ns, 16 cycles each. code 16 of positive
* sign on every tap, except zero on the last two cycles of window 1 and the first three of window 2
vin_code_a4 in_code_a4 0 pwl(0 0 8.84n 0 8.94n {vddd} 78.84n {vddd} 78.94n 0 103.84n 0 103.94n {vddd})
vin_code_b4 in_code_b4 0 pwl(0 0 11.34n 0 11.44n {vddd} 81.34n {vddd} 81.44n 0 106.34n 0 106.44n {vddd})
vin_sel_a in_sel_a 0 pwl(0 0 88.84n 0 88.94n {vddd} 168.84n {vddd} 168.94n 0)
vin_sel_b in_sel_b 0 pwl(0 0 91.34n 0 91.44n {vddd} 171.34n {vddd} 171.44n 0)
vin_rst0 in_rst0 0 pwl(0 {vddd} 6.34n {vddd} 6.44n 0 141.34n 0 141.44n {vddd} 166.34n {vddd} 166.44n 0)
vin_rst1 in_rst1 0 pwl(0 {vddd} 6.34n {vddd} 6.44n 0 61.34n 0 61.44n {vddd} 86.34n {vddd} 86.44n 0)
xbuf_code_a0 zero 0 0 vddd vddd code_a0 sky130_fd_sc_hd__buf_2
xbuf_code_a1 zero 0 0 vddd vddd code_a1 sky130_fd_sc_hd__buf_2
xbuf_code_a2 zero 0 0 vddd vddd code_a2 sky130_fd_sc_hd__buf_2
xbuf_code_a3 zero 0 0 vddd vddd code_a3 sky130_fd_sc_hd__buf_2
xbuf_code_a4 in_code_a4 0 0 vddd vddd code_a4 sky130_fd_sc_hd__buf_2
xbuf_code_a5 zero 0 0 vddd vddd code_a5 sky130_fd_sc_hd__buf_2
xbuf_code_a6 zero 0 0 vddd vddd code_a6 sky130_fd_sc_hd__buf_2
xbuf_code_b0 zero 0 0 vddd vddd code_b0 sky130_fd_sc_hd__buf_2
xbuf_code_b1 zero 0 0 vddd vddd code_b1 sky130_fd_sc_hd__buf_2
xbuf_code_b2 zero 0 0 vddd vddd code_b2 sky130_fd_sc_hd__buf_2
xbuf_code_b3 zero 0 0 vddd vddd code_b3 sky130_fd_sc_hd__buf_2
xbuf_code_b4 in_code_b4 0 0 vddd vddd code_b4 sky130_fd_sc_hd__buf_2
xbuf_code_b5 zero 0 0 vddd vddd code_b5 sky130_fd_sc_hd__buf_2
xbuf_code_b6 zero 0 0 vddd vddd code_b6 sky130_fd_sc_hd__buf_2
xbuf_sel_a in_sel_a 0 0 vddd vddd sel_a sky130_fd_sc_hd__buf_2
xbuf_sel_b in_sel_b 0 0 vddd vddd sel_b sky130_fd_sc_hd__buf_2
xbuf_rst0 in_rst0 0 0 vddd vddd rst0 sky130_fd_sc_hd__buf_2
xbuf_rst1 in_rst1 0 0 vddd vddd rst1 sky130_fd_sc_hd__buf_2

* switch drivers
xdrive_a phase_a phase_b code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6 sel_a
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b a_sel a_sel_b a_lrst vddd 0 rz_driver
xdrive_b phase_b phase_a code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 sel_b
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b b_sel b_sel_b b_lrst vddd 0 rz_driver

* signal path, read-out off
xdac inp inn dap dan dbp dbn
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b vdda 0 rdac_pair
xcaps dap dan dbp dbn a_sel a_sel_b b_sel b_sel_b a_lrst b_lrst rst0 rst1 c0p c0n c1p c1n vcm vddd 0 pingpong
xread c0p c0n c1p c1n zero vddd zero vddd gp gn vcm vddd 0 sampler

* wire loads as in the top level
cw_code_a0 code_a0 0 10f
cw_code_b0 code_b0 0 10f
cw_code_a1 code_a1 0 10f
cw_code_b1 code_b1 0 10f
cw_code_a2 code_a2 0 10f
cw_code_b2 code_b2 0 10f
cw_code_a3 code_a3 0 10f
cw_code_b3 code_b3 0 10f
cw_code_a4 code_a4 0 10f
cw_code_b4 code_b4 0 10f
cw_code_a5 code_a5 0 10f
cw_code_b5 code_b5 0 10f
cw_code_a6 code_a6 0 10f
cw_code_b6 code_b6 0 10f
cw_sel_a sel_a 0 10f
cw_sel_b sel_b 0 10f
cw_rst0 rst0 0 15f
cw_rst1 rst1 0 15f
cw_a_lrst a_lrst 0 15f
cw_b_lrst b_lrst 0 15f
cw_c0p c0p 0 8f
cw_c0n c0n 0 8f
cw_c1p c1p 0 8f
cw_c1n c1n 0 8f
cw_gp gp 0 8f
cw_gn gn 0 8f

.options klu bypass=1
* source stepping only: gmin stepping ended in a false operating point at tt and -40 C, with nbias
* near ground, which started the clock about 10 ns late
.options gminsteps=0
.control
set num_threads=1
save v(c0p) v(c0n) v(c1p) v(c1n) v(dap) v(dan) v(dbp) v(dbn) v(phase_a) v(phase_b)
+ v(a_sel) v(a_sel_b) v(a_lrst) v(b_sel) v(b_sel_b) v(b_lrst) v(vddd)
let missing = 0

* window 1 at +vin, then at -vin
let pass = 1
while pass <= 2
  if pass = 2
    alterparam vin=-0.15
    reset
  end
  tran 100p 176n
  let half = v(vddd)[0]/2
  let set0 = v(c0p) - v(c0n)
  let set1 = v(c1p) - v(c1n)
  let line_a = v(dap) - v(dan)
  let line_b = v(dbp) - v(dbn)
  let held0 = -99
  let joined1 = -99
  let held1 = -99
  meas tran held0 avg set0 from=100n to=105n
  meas tran joined1 avg set1 from=100n to=105n
  meas tran held1 avg set1 from=175n to=176n
  if held0 = -99 | joined1 = -99 | held1 = -99
    let missing = missing + 1
  end

  * sequence of each dac's change onto cap set 1, gates read at vcm, and its own phase after it
  let a_off = -1
  let a_reset_on = -1
  let a_reset_off = -1
  let a_on = -1
  let a_make = -1
  let a_phase = -1
  let a_line_before = -99
  let a_line_after = -99
  meas tran a_off when v(a_sel_b)=0.55 fall=1 td=85n
  meas tran a_reset_on when v(a_lrst)=0.55 rise=1 td=85n
  meas tran a_reset_off when v(a_lrst)=0.55 fall=1 td=85n
  meas tran a_on when v(a_sel)=0.55 rise=1 td=85n
  meas tran a_make when v(a_sel)=$&half rise=1 td=85n
  meas tran a_phase when v(phase_a)=$&half rise=1 td=$&a_make
  meas tran a_line_before find line_a at=88n
  meas tran a_line_after find line_a at=$&a_on
  let b_off = -1
  let b_reset_on = -1
  let b_reset_off = -1
  let b_on = -1
  let b_make = -1
  let b_phase = -1
  let b_line_before = -99
  let b_line_after = -99
  meas tran b_off when v(b_sel_b)=0.55 fall=1 td=90n
  meas tran b_reset_on when v(b_lrst)=0.55 rise=1 td=90n
  meas tran b_reset_off when v(b_lrst)=0.55 fall=1 td=90n
  meas tran b_on when v(b_sel)=0.55 rise=1 td=90n
  meas tran b_make when v(b_sel)=$&half rise=1 td=90n
  meas tran b_phase when v(phase_b)=$&half rise=1 td=$&b_make
  meas tran b_line_before find line_b at=90.5n
  meas tran b_line_after find line_b at=$&b_on
  if a_off < 0 | a_reset_on < 0 | a_reset_off < 0 | a_on < 0 | a_make < 0 | a_phase < 0 | a_line_before = -99 | a_line_after = -99
    let missing = missing + 1
  end
  if b_off < 0 | b_reset_on < 0 | b_reset_off < 0 | b_on < 0 | b_make < 0 | b_phase < 0 | b_line_before = -99 | b_line_after = -99
    let missing = missing + 1
  end
  let pass = pass + 1
end

* figures, printed only when every measure ran
setplot const
echo "missing_measures = $&missing"
if missing = 0
  let set0_positive_mv = 1e3*tran1.held0
  let set0_negative_mv = 1e3*tran2.held0
  let set1_positive_mv = 1e3*tran1.held1
  let set1_negative_mv = 1e3*tran2.held1
  let memory_pct = 100*abs(tran1.held1 - tran2.held1)/abs(tran1.held0 - tran2.held0)
  let joined_pct = 100*abs(tran1.joined1 - tran2.joined1)/abs(tran1.held0 - tran2.held0)
  let line_a_residue_pct = 100*abs(tran1.a_line_after - tran2.a_line_after)/abs(tran1.a_line_before - tran2.a_line_before)
  let line_b_residue_pct = 100*abs(tran1.b_line_after - tran2.b_line_after)/abs(tran1.b_line_before - tran2.b_line_before)
  let a_break_ps = 1e12*(tran1.a_reset_on - tran1.a_off)
  let a_reset_ps = 1e12*(tran1.a_reset_off - tran1.a_reset_on)
  let a_make_ps = 1e12*(tran1.a_on - tran1.a_reset_off)
  let a_margin_ns = 1e9*(tran1.a_phase - tran1.a_make)
  let b_break_ps = 1e12*(tran1.b_reset_on - tran1.b_off)
  let b_reset_ps = 1e12*(tran1.b_reset_off - tran1.b_reset_on)
  let b_make_ps = 1e12*(tran1.b_on - tran1.b_reset_off)
  let b_margin_ns = 1e9*(tran1.b_phase - tran1.b_make)
  echo "set0_positive_mv = $&set0_positive_mv"
  echo "set0_negative_mv = $&set0_negative_mv"
  echo "set1_positive_mv = $&set1_positive_mv"
  echo "set1_negative_mv = $&set1_negative_mv"
  echo "memory_pct = $&memory_pct"
  echo "joined_pct = $&joined_pct"
  echo "line_a_residue_pct = $&line_a_residue_pct"
  echo "line_b_residue_pct = $&line_b_residue_pct"
  echo "a_break_ps = $&a_break_ps"
  echo "a_reset_ps = $&a_reset_ps"
  echo "a_make_ps = $&a_make_ps"
  echo "a_margin_ns = $&a_margin_ns"
  echo "b_break_ps = $&b_break_ps"
  echo "b_reset_ps = $&b_reset_ps"
  echo "b_make_ps = $&b_make_ps"
  echo "b_margin_ns = $&b_margin_ns"
end
.endc
.end
