sampler_memory: held output of cap set 0 after cap set 1 held a large sample

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlow zero 0 0
vref vcm_src 0 0.55
rvcm vcm_src vcm 10

* nbias from a 20 uA diode
ibias vdda nbias 20u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* samples loaded through the select switches, set 1 from dac a and set 0 from dac b
vprevp dap 0 0.6
vprevn dan 0 0.5
vsamplep dbp 0 0.5505
vsamplen dbn 0 0.5495
vload load_int 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)

* sequencer lines through the kit cells, with 50 ps edges at the cell inputs
* set 1 read in cycles 0 to 9 and reset in 10 to 14, set 0 read 16 cycles later
vrd1 rd1_int 0 pwl(0 0 5n 0 5.05n {vddd} 55n {vddd} 55.05n 0)
vrst1 rst1_int 0 pwl(0 0 55n 0 55.05n {vddd} 80n {vddd} 80.05n 0)
vrd0 rd0_int 0 pwl(0 0 85n 0 85.05n {vddd} 135n {vddd} 135.05n 0)
xbload load_int 0 0 vddd vddd a_sel sky130_fd_sc_hd__buf_2
xbload_b load_int 0 0 vddd vddd b_sel_b sky130_fd_sc_hd__buf_2
xbrst1 rst1_int 0 0 vddd vddd rst1 sky130_fd_sc_hd__buf_2
xbrd0 rd0_int 0 0 vddd vddd rd0 sky130_fd_sc_hd__buf_2
xbrd1 rd1_int 0 0 vddd vddd rd1 sky130_fd_sc_hd__buf_2
xbrd0_b rd0_int 0 0 vddd vddd rd0_b sky130_fd_sc_hd__inv_2
xbrd1_b rd1_int 0 0 vddd vddd rd1_b sky130_fd_sc_hd__inv_2

* blocks
xcaps dap dan dbp dbn a_sel zero zero b_sel_b zero zero zero rst1 c0p c0n c1p c1n vcm vddd 0 pingpong
xread c0p c0n c1p c1n rd0 rd0_b rd1 rd1_b gp gn vcm vddd 0 sampler
xbuffer gp gn outp outn nbias vdda 0 output_buffer
cadcp outp 0 1p
cadcn outn 0 1p

* wire loads as in the top level
cw_rd0 rd0 0 15f
cw_rd0_b rd0_b 0 15f
cw_rd1 rd1 0 15f
cw_rd1_b rd1_b 0 15f
cw_rst1 rst1 0 15f
cw_gp gp 0 8f
cw_gn gn 0 8f

* tight tolerances, because the memory figure is a fraction of a microvolt
.options reltol=1e-5 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
save v(outp) v(outn) v(c0p) v(c0n)
let previous = 0.1
let sample = 1e-3
let missing = 0
alter vsamplep dc = 0.55 + sample/2
alter vsamplen dc = 0.55 - sample/2

* set 1 at +previous
alter vprevp dc = 0.55 + previous/2
alter vprevn dc = 0.55 - previous/2
tran 10p 136n
let output = v(outp) - v(outn)
let set0 = v(c0p) - v(c0n)
let held = -1
let loaded = -1
meas tran held avg output from=115n to=134.8n
meas tran loaded avg set0 from=3n to=4n
if held = -1 | loaded = -1
  let missing = missing + 1
end

* set 1 at -previous
alter vprevp dc = 0.55 - previous/2
alter vprevn dc = 0.55 + previous/2
tran 10p 136n
let output = v(outp) - v(outn)
let set0 = v(c0p) - v(c0n)
let held = -1
let loaded = -1
meas tran held avg output from=115n to=134.8n
meas tran loaded avg set0 from=3n to=4n
if held = -1 | loaded = -1
  let missing = missing + 1
end

* figures, printed only when every measure ran
setplot const
echo "missing_measures = $&missing"
if missing = 0
  let held_after_positive_mv = 1e3 * tran1.held
  let held_after_negative_mv = 1e3 * tran2.held
  let memory_ppm = 1e6 * abs(tran1.held - tran2.held) / (2 * previous)
  let readout_gain = (tran1.held + tran2.held) / (tran1.loaded + tran2.loaded)
  echo "held_after_positive_mv = $&held_after_positive_mv"
  echo "held_after_negative_mv = $&held_after_negative_mv"
  echo "memory_ppm = $&memory_ppm"
  echo "readout_gain = $&readout_gain"
end
.endc
.end
