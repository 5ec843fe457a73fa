.subckt sampler c0p c0n c1p c1n rd0 rd0_b rd1 rd1_b gp gn vddd vss

* cap set 0 to the follower gates
xn0p c0p rd0 gp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 50 ohm, so its thermal noise stays small beside the follower
xp0p c0p rd0_b gp vddd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cancels part of the nmos injection
xn0n c0n rd0 gn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp0n c0n rd0_b gn vddd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cap set 1 to the follower gates
xn1p c1p rd1 gp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1p c1p rd1_b gp vddd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn1n c1n rd1 gn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1n c1n rd1_b gn vddd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends sampler
