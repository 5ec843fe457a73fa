.subckt pingpong dap dan dbp dbn a_sel a_sel_b b_sel b_sel_b a_lrst b_lrst rst0 rst1
+ c0p c0n c1p c1n vcm vddd vss

* select switches
xsa0p dap a_sel_b c0p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8  $ 48 um for under 40 ohm at slow
xsa0n dan a_sel_b c0n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xsa1p dap a_sel c1p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xsa1n dan a_sel c1n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xsb0p dbp b_sel_b c0p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xsb0n dbn b_sel_b c0n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xsb1p dbp b_sel c1p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
xsb1n dbn b_sel c1n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8

* dac output lines to vcm while their selects change
xlap dap a_lrst vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ 20 um, about 5 tau on 530 fF in the reset at slow
xlan dan a_lrst vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xlbp dbp b_lrst vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xlbn dbn b_lrst vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* reset to vcm
xr0p c0p rst0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tau near 1 ns on 4 pF, small injection
xr0n c0n rst0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1p c1p rst1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1n c1n rst1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cap set 0
xc0p0 c0p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ four 1 pF plates per side
xc0p1 c0p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0p2 c0p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0p3 c0p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0n0 c0n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0n1 c0n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0n2 c0n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc0n3 c0n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* cap set 1
xc1p0 c1p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1p1 c1p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1p2 c1p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1p3 c1p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1n0 c1n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1n1 c1n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1n2 c1n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1n3 c1n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends pingpong
