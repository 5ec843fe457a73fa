.subckt rz_driver phase phase_other c0 c1 c2 c3 c4 c5 sgn sel
+ s0 s0_b x0 x0_b s1 s1_b x1 x1_b s2 s2_b x2 x2_b
+ s3 s3_b x3 x3_b s4 s4_b x4 x4_b s5 s5_b x5 x5_b lsel lsel_b lrst vddd vss

* phase, true and complement
xpan pa phase vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpap pa phase vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptn ph pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptp ph pa vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbn pb phase vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbp pb phase vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcn pc pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp pc pb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnn ph_n pc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnp ph_n pc vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch enable from the other phase
xean en_n phase_other vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeap en_n phase_other vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xebn en en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xebp en en_n vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code latches
xlc0 c0 en en_n qc0 qnc0 vddd vss rz_latch
xlc1 c1 en en_n qc1 qnc1 vddd vss rz_latch
xlc2 c2 en en_n qc2 qnc2 vddd vss rz_latch
xlc3 c3 en en_n qc3 qnc3 vddd vss rz_latch
xlc4 c4 en en_n qc4 qnc4 vddd vss rz_latch
xlc5 c5 en en_n qc5 qnc5 vddd vss rz_latch
xlsgn sgn en en_n qsgn qnsgn vddd vss rz_latch
xlsel sel en en_n qsel qnsel vddd vss rz_latch

* code buffers
xbc0n c0_t qnc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbc0p c0_t qnc0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbcn0n c0_n qc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbcn0p c0_n qc0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbc1n c1_t qnc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbc1p c1_t qnc1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbcn1n c1_n qc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbcn1p c1_n qc1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbc2n c2_t qnc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbc2p c2_t qnc2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbcn2n c2_n qc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbcn2p c2_n qc2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbc3n c3_t qnc3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbc3p c3_t qnc3 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbcn3n c3_n qc3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbcn3p c3_n qc3 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbc4n c4_t qnc4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbc4p c4_t qnc4 vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbcn4n c4_n qc4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbcn4p c4_n qc4 vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbc5n c5_t qnc5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbc5p c5_t qnc5 vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbcn5n c5_n qc5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbcn5p c5_n qc5 vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbsgn sgn_t qnsgn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbsgp sgn_t qnsgn vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbsgnn sgn_n qsgn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbsgnp sgn_n qsgn vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* phase steered by the sign
xsrn1 s_rn ph s_rns vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsrn2 s_rns sgn_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsrp1 s_rn ph vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsrp2 s_rn sgn_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsron ph_s s_rn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six branch nand2 inputs
xsrop ph_s s_rn vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsqp1 s_rps ph_n vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsqp2 s_rp sgn_t s_rps vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsqn1 s_rp ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsqn2 s_rp sgn_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrqn ph_s_n s_rp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six branch nor2 inputs
xsrqp ph_s_n s_rp vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xxrn1 x_rn ph x_rns vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xxrn2 x_rns sgn_t vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xxrp1 x_rn ph vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xxrp2 x_rn sgn_t vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xxron ph_x x_rn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xxrop ph_x x_rn vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xxqp1 x_rps ph_n vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xxqp2 x_rp sgn_n x_rps vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xxqn1 x_rp ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxqn2 x_rp sgn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxrqn ph_x_n x_rp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xxrqp ph_x_n x_rp vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* final stages scale with each branch's whole load, its extracted gate-line wire plus its own
* switch gates, so every branch has the same fanout and the edges of all six line up
* branch 0
xs0na1 s0_nd ph_s s0_ns vss sky130_fd_pr__nfet_01v8 w=3.16 l=0.15 ad=0.9164 as=0.9164 pd=6.9 ps=6.9
xs0na2 s0_ns c0_t vss vss sky130_fd_pr__nfet_01v8 w=3.16 l=0.15 ad=0.9164 as=0.9164 pd=6.9 ps=6.9
xs0pa1 s0_nd ph_s vddd vddd sky130_fd_pr__pfet_01v8 w=2.37 l=0.15 ad=0.6873 as=0.6873 pd=5.32 ps=5.32
xs0pa2 s0_nd c0_t vddd vddd sky130_fd_pr__pfet_01v8 w=2.37 l=0.15 ad=0.6873 as=0.6873 pd=5.32 ps=5.32
xs0dnn s0 s0_nd vss vss sky130_fd_pr__nfet_01v8 w=3.16 l=0.15 ad=0.9164 as=0.9164 pd=6.9 ps=6.9
xs0dnp s0 s0_nd vddd vddd sky130_fd_pr__pfet_01v8 w=6.33 l=0.15 ad=1.836 as=1.836 pd=13.24 ps=13.24
xs0pb1 s0_pr ph_s_n s0_ps vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xs0pb2 s0_ps c0_n vddd vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xs0nb1 s0_pr ph_s_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs0nb2 s0_pr c0_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs0dpn s0_b s0_pr vss vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=1.012 as=1.012 pd=7.56 ps=7.56
xs0dpp s0_b s0_pr vddd vddd sky130_fd_pr__pfet_01v8 w=6.99 l=0.15 ad=2.027 as=2.027 pd=14.56 ps=14.56
xx0na1 x0_nd ph_x x0_ns vss sky130_fd_pr__nfet_01v8 w=3.16 l=0.15 ad=0.9164 as=0.9164 pd=6.9 ps=6.9
xx0na2 x0_ns c0_t vss vss sky130_fd_pr__nfet_01v8 w=3.16 l=0.15 ad=0.9164 as=0.9164 pd=6.9 ps=6.9
xx0pa1 x0_nd ph_x vddd vddd sky130_fd_pr__pfet_01v8 w=2.37 l=0.15 ad=0.6873 as=0.6873 pd=5.32 ps=5.32
xx0pa2 x0_nd c0_t vddd vddd sky130_fd_pr__pfet_01v8 w=2.37 l=0.15 ad=0.6873 as=0.6873 pd=5.32 ps=5.32
xx0dnn x0 x0_nd vss vss sky130_fd_pr__nfet_01v8 w=3.16 l=0.15 ad=0.9164 as=0.9164 pd=6.9 ps=6.9
xx0dnp x0 x0_nd vddd vddd sky130_fd_pr__pfet_01v8 w=6.33 l=0.15 ad=1.836 as=1.836 pd=13.24 ps=13.24
xx0pb1 x0_pr ph_x_n x0_ps vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xx0pb2 x0_ps c0_n vddd vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xx0nb1 x0_pr ph_x_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xx0nb2 x0_pr c0_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xx0dpn x0_b x0_pr vss vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=1.012 as=1.012 pd=7.56 ps=7.56
xx0dpp x0_b x0_pr vddd vddd sky130_fd_pr__pfet_01v8 w=6.99 l=0.15 ad=2.027 as=2.027 pd=14.56 ps=14.56

* branch 1
xs1na1 s1_nd ph_s s1_ns vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xs1na2 s1_ns c1_t vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xs1pa1 s1_nd ph_s vddd vddd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xs1pa2 s1_nd c1_t vddd vddd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xs1dnn s1 s1_nd vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xs1dnp s1 s1_nd vddd vddd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xs1pb1 s1_pr ph_s_n s1_ps vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xs1pb2 s1_ps c1_n vddd vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xs1nb1 s1_pr ph_s_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs1nb2 s1_pr c1_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs1dpn s1_b s1_pr vss vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=1.012 as=1.012 pd=7.56 ps=7.56
xs1dpp s1_b s1_pr vddd vddd sky130_fd_pr__pfet_01v8 w=6.99 l=0.15 ad=2.027 as=2.027 pd=14.56 ps=14.56
xx1na1 x1_nd ph_x x1_ns vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xx1na2 x1_ns c1_t vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xx1pa1 x1_nd ph_x vddd vddd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xx1pa2 x1_nd c1_t vddd vddd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xx1dnn x1 x1_nd vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xx1dnp x1 x1_nd vddd vddd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xx1pb1 x1_pr ph_x_n x1_ps vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xx1pb2 x1_ps c1_n vddd vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xx1nb1 x1_pr ph_x_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xx1nb2 x1_pr c1_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xx1dpn x1_b x1_pr vss vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=1.012 as=1.012 pd=7.56 ps=7.56
xx1dpp x1_b x1_pr vddd vddd sky130_fd_pr__pfet_01v8 w=6.99 l=0.15 ad=2.027 as=2.027 pd=14.56 ps=14.56

* branch 2
xs2na1 s2_nd ph_s s2_ns vss sky130_fd_pr__nfet_01v8 w=3.23 l=0.15 ad=0.9367 as=0.9367 pd=7.04 ps=7.04
xs2na2 s2_ns c2_t vss vss sky130_fd_pr__nfet_01v8 w=3.23 l=0.15 ad=0.9367 as=0.9367 pd=7.04 ps=7.04
xs2pa1 s2_nd ph_s vddd vddd sky130_fd_pr__pfet_01v8 w=2.43 l=0.15 ad=0.7047 as=0.7047 pd=5.44 ps=5.44
xs2pa2 s2_nd c2_t vddd vddd sky130_fd_pr__pfet_01v8 w=2.43 l=0.15 ad=0.7047 as=0.7047 pd=5.44 ps=5.44
xs2dnn s2 s2_nd vss vss sky130_fd_pr__nfet_01v8 w=3.23 l=0.15 ad=0.9367 as=0.9367 pd=7.04 ps=7.04
xs2dnp s2 s2_nd vddd vddd sky130_fd_pr__pfet_01v8 w=6.47 l=0.15 ad=1.876 as=1.876 pd=13.52 ps=13.52
xs2pb1 s2_pr ph_s_n s2_ps vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xs2pb2 s2_ps c2_n vddd vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xs2nb1 s2_pr ph_s_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs2nb2 s2_pr c2_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs2dpn s2_b s2_pr vss vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=1.012 as=1.012 pd=7.56 ps=7.56
xs2dpp s2_b s2_pr vddd vddd sky130_fd_pr__pfet_01v8 w=6.99 l=0.15 ad=2.027 as=2.027 pd=14.56 ps=14.56
xx2na1 x2_nd ph_x x2_ns vss sky130_fd_pr__nfet_01v8 w=3.23 l=0.15 ad=0.9367 as=0.9367 pd=7.04 ps=7.04
xx2na2 x2_ns c2_t vss vss sky130_fd_pr__nfet_01v8 w=3.23 l=0.15 ad=0.9367 as=0.9367 pd=7.04 ps=7.04
xx2pa1 x2_nd ph_x vddd vddd sky130_fd_pr__pfet_01v8 w=2.43 l=0.15 ad=0.7047 as=0.7047 pd=5.44 ps=5.44
xx2pa2 x2_nd c2_t vddd vddd sky130_fd_pr__pfet_01v8 w=2.43 l=0.15 ad=0.7047 as=0.7047 pd=5.44 ps=5.44
xx2dnn x2 x2_nd vss vss sky130_fd_pr__nfet_01v8 w=3.23 l=0.15 ad=0.9367 as=0.9367 pd=7.04 ps=7.04
xx2dnp x2 x2_nd vddd vddd sky130_fd_pr__pfet_01v8 w=6.47 l=0.15 ad=1.876 as=1.876 pd=13.52 ps=13.52
xx2pb1 x2_pr ph_x_n x2_ps vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xx2pb2 x2_ps c2_n vddd vddd sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.52 as=1.52 pd=11.06 ps=11.06
xx2nb1 x2_pr ph_x_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xx2nb2 x2_pr c2_n vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xx2dpn x2_b x2_pr vss vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=1.012 as=1.012 pd=7.56 ps=7.56
xx2dpp x2_b x2_pr vddd vddd sky130_fd_pr__pfet_01v8 w=6.99 l=0.15 ad=2.027 as=2.027 pd=14.56 ps=14.56

* branch 3
xs3na1 s3_nd ph_s s3_ns vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72
xs3na2 s3_ns c3_t vss vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72
xs3pa1 s3_nd ph_s vddd vddd sky130_fd_pr__pfet_01v8 w=3.06 l=0.15 ad=0.8874 as=0.8874 pd=6.7 ps=6.7
xs3pa2 s3_nd c3_t vddd vddd sky130_fd_pr__pfet_01v8 w=3.06 l=0.15 ad=0.8874 as=0.8874 pd=6.7 ps=6.7
xs3dnn s3 s3_nd vss vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72
xs3dnp s3 s3_nd vddd vddd sky130_fd_pr__pfet_01v8 w=8.15 l=0.15 ad=2.364 as=2.364 pd=16.88 ps=16.88
xs3pb1 s3_pr ph_s_n s3_ps vddd sky130_fd_pr__pfet_01v8 w=6.37 l=0.15 ad=1.847 as=1.847 pd=13.32 ps=13.32
xs3pb2 s3_ps c3_n vddd vddd sky130_fd_pr__pfet_01v8 w=6.37 l=0.15 ad=1.847 as=1.847 pd=13.32 ps=13.32
xs3nb1 s3_pr ph_s_n vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=0.15 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xs3nb2 s3_pr c3_n vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=0.15 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xs3dpn s3_b s3_pr vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=1.23 as=1.23 pd=9.06 ps=9.06
xs3dpp s3_b s3_pr vddd vddd sky130_fd_pr__pfet_01v8 w=8.49 l=0.15 ad=2.462 as=2.462 pd=17.56 ps=17.56
xx3na1 x3_nd ph_x x3_ns vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72
xx3na2 x3_ns c3_t vss vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72
xx3pa1 x3_nd ph_x vddd vddd sky130_fd_pr__pfet_01v8 w=3.06 l=0.15 ad=0.8874 as=0.8874 pd=6.7 ps=6.7
xx3pa2 x3_nd c3_t vddd vddd sky130_fd_pr__pfet_01v8 w=3.06 l=0.15 ad=0.8874 as=0.8874 pd=6.7 ps=6.7
xx3dnn x3 x3_nd vss vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72
xx3dnp x3 x3_nd vddd vddd sky130_fd_pr__pfet_01v8 w=8.15 l=0.15 ad=2.364 as=2.364 pd=16.88 ps=16.88
xx3pb1 x3_pr ph_x_n x3_ps vddd sky130_fd_pr__pfet_01v8 w=6.37 l=0.15 ad=1.847 as=1.847 pd=13.32 ps=13.32
xx3pb2 x3_ps c3_n vddd vddd sky130_fd_pr__pfet_01v8 w=6.37 l=0.15 ad=1.847 as=1.847 pd=13.32 ps=13.32
xx3nb1 x3_pr ph_x_n vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=0.15 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xx3nb2 x3_pr c3_n vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=0.15 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xx3dpn x3_b x3_pr vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=1.23 as=1.23 pd=9.06 ps=9.06
xx3dpp x3_b x3_pr vddd vddd sky130_fd_pr__pfet_01v8 w=8.49 l=0.15 ad=2.462 as=2.462 pd=17.56 ps=17.56

* branch 4
xs4na1 s4_nd ph_s s4_ns vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.15 ad=1.659 as=1.659 pd=12.02 ps=12.02
xs4na2 s4_ns c4_t vss vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.15 ad=1.659 as=1.659 pd=12.02 ps=12.02
xs4pa1 s4_nd ph_s vddd vddd sky130_fd_pr__pfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=9.16 ps=9.16
xs4pa2 s4_nd c4_t vddd vddd sky130_fd_pr__pfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=9.16 ps=9.16
xs4dnn s4 s4_nd vss vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.15 ad=1.659 as=1.659 pd=12.02 ps=12.02
xs4dnp s4 s4_nd vddd vddd sky130_fd_pr__pfet_01v8 w=11.43 l=0.15 ad=3.315 as=3.315 pd=23.44 ps=23.44
xs4pb1 s4_pr ph_s_n s4_ps vddd sky130_fd_pr__pfet_01v8 w=8.62 l=0.15 ad=2.5 as=2.5 pd=17.82 ps=17.82
xs4pb2 s4_ps c4_n vddd vddd sky130_fd_pr__pfet_01v8 w=8.62 l=0.15 ad=2.5 as=2.5 pd=17.82 ps=17.82
xs4nb1 s4_pr ph_s_n vss vss sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32
xs4nb2 s4_pr c4_n vss vss sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32
xs4dpn s4_b s4_pr vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.15 ad=1.667 as=1.667 pd=12.08 ps=12.08
xs4dpp s4_b s4_pr vddd vddd sky130_fd_pr__pfet_01v8 w=11.49 l=0.15 ad=3.332 as=3.332 pd=23.56 ps=23.56
xx4na1 x4_nd ph_x x4_ns vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.15 ad=1.659 as=1.659 pd=12.02 ps=12.02
xx4na2 x4_ns c4_t vss vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.15 ad=1.659 as=1.659 pd=12.02 ps=12.02
xx4pa1 x4_nd ph_x vddd vddd sky130_fd_pr__pfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=9.16 ps=9.16
xx4pa2 x4_nd c4_t vddd vddd sky130_fd_pr__pfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=9.16 ps=9.16
xx4dnn x4 x4_nd vss vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.15 ad=1.659 as=1.659 pd=12.02 ps=12.02
xx4dnp x4 x4_nd vddd vddd sky130_fd_pr__pfet_01v8 w=11.43 l=0.15 ad=3.315 as=3.315 pd=23.44 ps=23.44
xx4pb1 x4_pr ph_x_n x4_ps vddd sky130_fd_pr__pfet_01v8 w=8.62 l=0.15 ad=2.5 as=2.5 pd=17.82 ps=17.82
xx4pb2 x4_ps c4_n vddd vddd sky130_fd_pr__pfet_01v8 w=8.62 l=0.15 ad=2.5 as=2.5 pd=17.82 ps=17.82
xx4nb1 x4_pr ph_x_n vss vss sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32
xx4nb2 x4_pr c4_n vss vss sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32
xx4dpn x4_b x4_pr vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.15 ad=1.667 as=1.667 pd=12.08 ps=12.08
xx4dpp x4_b x4_pr vddd vddd sky130_fd_pr__pfet_01v8 w=11.49 l=0.15 ad=3.332 as=3.332 pd=23.56 ps=23.56

* branch 5
xs5na1 s5_nd ph_s s5_ns vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs5na2 s5_ns c5_t vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs5pa1 s5_nd ph_s vddd vddd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.957 as=1.957 pd=14.08 ps=14.08
xs5pa2 s5_nd c5_t vddd vddd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.957 as=1.957 pd=14.08 ps=14.08
xs5dnn s5 s5_nd vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs5dnp s5 s5_nd vddd vddd sky130_fd_pr__pfet_01v8 w=17.99 l=0.15 ad=5.217 as=5.217 pd=36.56 ps=36.56
xs5pb1 s5_pr ph_s_n s5_ps vddd sky130_fd_pr__pfet_01v8 w=13.26 l=0.15 ad=3.845 as=3.845 pd=27.1 ps=27.1
xs5pb2 s5_ps c5_n vddd vddd sky130_fd_pr__pfet_01v8 w=13.26 l=0.15 ad=3.845 as=3.845 pd=27.1 ps=27.1
xs5nb1 s5_pr ph_s_n vss vss sky130_fd_pr__nfet_01v8 w=4.42 l=0.15 ad=1.282 as=1.282 pd=9.42 ps=9.42
xs5nb2 s5_pr c5_n vss vss sky130_fd_pr__nfet_01v8 w=4.42 l=0.15 ad=1.282 as=1.282 pd=9.42 ps=9.42
xs5dpn s5_b s5_pr vss vss sky130_fd_pr__nfet_01v8 w=8.84 l=0.15 ad=2.564 as=2.564 pd=18.26 ps=18.26
xs5dpp s5_b s5_pr vddd vddd sky130_fd_pr__pfet_01v8 w=17.68 l=0.15 ad=5.127 as=5.127 pd=35.94 ps=35.94
xx5na1 x5_nd ph_x x5_ns vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xx5na2 x5_ns c5_t vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xx5pa1 x5_nd ph_x vddd vddd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.957 as=1.957 pd=14.08 ps=14.08
xx5pa2 x5_nd c5_t vddd vddd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.957 as=1.957 pd=14.08 ps=14.08
xx5dnn x5 x5_nd vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xx5dnp x5 x5_nd vddd vddd sky130_fd_pr__pfet_01v8 w=17.99 l=0.15 ad=5.217 as=5.217 pd=36.56 ps=36.56
xx5pb1 x5_pr ph_x_n x5_ps vddd sky130_fd_pr__pfet_01v8 w=13.26 l=0.15 ad=3.845 as=3.845 pd=27.1 ps=27.1
xx5pb2 x5_ps c5_n vddd vddd sky130_fd_pr__pfet_01v8 w=13.26 l=0.15 ad=3.845 as=3.845 pd=27.1 ps=27.1
xx5nb1 x5_pr ph_x_n vss vss sky130_fd_pr__nfet_01v8 w=4.42 l=0.15 ad=1.282 as=1.282 pd=9.42 ps=9.42
xx5nb2 x5_pr c5_n vss vss sky130_fd_pr__nfet_01v8 w=4.42 l=0.15 ad=1.282 as=1.282 pd=9.42 ps=9.42
xx5dpn x5_b x5_pr vss vss sky130_fd_pr__nfet_01v8 w=8.84 l=0.15 ad=2.564 as=2.564 pd=18.26 ps=18.26
xx5dpp x5_b x5_pr vddd vddd sky130_fd_pr__pfet_01v8 w=17.68 l=0.15 ad=5.127 as=5.127 pd=35.94 ps=35.94

* select latch outputs, buffered
xqan qsa qnsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqap qsa qnsel vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn qsb qsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp qsb qsel vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* selects, break before make
* a select makes only after both were open and the line reset has ended (go), then holds itself
xsan1 sela qsa sela_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsan2 sela_m go vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsan3 sela_m lsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold
xsap1 sela qsa vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsap2 sela lsel sela_p vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsap3 sela_p go vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaon lsel sela vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two 48 um select gates
xsaop lsel sela vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsbn1 selb qsb selb_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbn2 selb_m go vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbn3 selb_m lsel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp1 selb qsb vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsbp2 selb lsel_b selb_p vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp3 selb_p go vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbon lsel_b selb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsbop lsel_b selb vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* both selects open
xidp1 idles lsel vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xidp2 idle lsel_b idles vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xidn1 idle lsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidn2 idle lsel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line reset time
xwd1n idle1 idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the reset width
xwd1p idle1 idle vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd2n idle2 idle1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd2p idle2 idle1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd3n elapsed_n idle2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd3p elapsed_n idle2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd4n elapsed elapsed_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd4p elapsed elapsed_n vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* line reset, nor3 of both selects and the elapsed time
xlrp1 lrsts1 elapsed vddd vddd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ two 20 um reset gates
xlrp2 lrsts2 lsel lrsts1 vddd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xlrp3 lrst lsel_b lrsts2 vddd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xlrn1 lrst elapsed vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlrn2 lrst lsel vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlrn3 lrst lsel_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* make allowed once the reset is off
xgop1 gos lrst vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgop2 go elapsed_n gos vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgon1 go lrst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgon2 go elapsed_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt rz_latch d en en_n q qn vddd vss
xtn x en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp x en_n d vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n qn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p qn x vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p q qn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn x en_n q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold
xfp x en q vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
