.subckt output_buffer gp gn outp outn nbias vdda vss

* bias mirror
xmbias pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same size as the nbias diode, so this leg carries 20 ua
xmdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ unit of the sources below

* current sources
xmsrcp outp pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10  $ 200 ua, narrow and long so its gm and noise stay well under the follower
xmsrcn outn pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10

* followers
xmfolp vss gp outp outp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16  $ 160 um near weak inversion, v_sg under 0.6 v at slow
xmfoln vss gn outn outn sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16

* output loads
xcoutp0 outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 5 pf here and 1 pf at the adc set the noise bandwidth
xcoutp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutn0 outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcoutn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends output_buffer
