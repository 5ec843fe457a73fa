.subckt rdac_pair inp inn dap dan dbp dbn
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b
+ a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b
+ b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b
+ vdda vss

* dac a

* dac a branch 0
xrap0_0 inp a_c1p0 vss sky130_fd_pr__res_high_po_0p35 l=100  $ 100 um for 100 kohm, own instance per unit for independent mismatch
xran0_0 inn a_c1n0 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsap0 a_c1p0 a_s0 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1  $ least unit width for switch matching, m = 2^k keeps c1 proportional to the units
xmpsap0 a_c1p0 a_s0_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1  $ parallel pmos holds the on resistance near 2.6 % of r_unit at mid-supply
xmnxap0 a_c1p0 a_x0 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1
xmpxap0 a_c1p0 a_x0_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1
xmnsan0 a_c1n0 a_s0 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1
xmpsan0 a_c1n0 a_s0_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1
xmnxan0 a_c1n0 a_x0 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1
xmpxan0 a_c1n0 a_x0_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1
cwap0 a_c1p0 vss 0.4f  $ wire estimate, 0.4 fF per unit
cwan0 a_c1n0 vss 0.4f  $ wire estimate, 0.4 fF per unit

* dac a branch 1
xrap1_0 inp a_c1p1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap1_1 inp a_c1p1 vss sky130_fd_pr__res_high_po_0p35 l=100
xran1_0 inn a_c1n1 vss sky130_fd_pr__res_high_po_0p35 l=100
xran1_1 inn a_c1n1 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsap1 a_c1p1 a_s1 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpsap1 a_c1p1 a_s1_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
xmnxap1 a_c1p1 a_x1 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpxap1 a_c1p1 a_x1_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
xmnsan1 a_c1n1 a_s1 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpsan1 a_c1n1 a_s1_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
xmnxan1 a_c1n1 a_x1 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpxan1 a_c1n1 a_x1_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
cwap1 a_c1p1 vss 0.8f  $ wire estimate, 0.4 fF per unit
cwan1 a_c1n1 vss 0.8f  $ wire estimate, 0.4 fF per unit

* dac a branch 2
xrap2_0 inp a_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap2_1 inp a_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap2_2 inp a_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap2_3 inp a_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xran2_0 inn a_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xran2_1 inn a_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xran2_2 inn a_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xran2_3 inn a_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsap2 a_c1p2 a_s2 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpsap2 a_c1p2 a_s2_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
xmnxap2 a_c1p2 a_x2 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpxap2 a_c1p2 a_x2_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
xmnsan2 a_c1n2 a_s2 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpsan2 a_c1n2 a_s2_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
xmnxan2 a_c1n2 a_x2 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpxan2 a_c1n2 a_x2_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
cwap2 a_c1p2 vss 1.6f  $ wire estimate, 0.4 fF per unit
cwan2 a_c1n2 vss 1.6f  $ wire estimate, 0.4 fF per unit

* dac a branch 3
xrap3_0 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap3_1 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap3_2 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap3_3 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap3_4 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap3_5 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap3_6 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap3_7 inp a_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_0 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_1 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_2 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_3 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_4 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_5 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_6 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xran3_7 inn a_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsap3 a_c1p3 a_s3 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpsap3 a_c1p3 a_s3_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
xmnxap3 a_c1p3 a_x3 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpxap3 a_c1p3 a_x3_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
xmnsan3 a_c1n3 a_s3 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpsan3 a_c1n3 a_s3_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
xmnxan3 a_c1n3 a_x3 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpxan3 a_c1n3 a_x3_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
cwap3 a_c1p3 vss 3.2f  $ wire estimate, 0.4 fF per unit
cwan3 a_c1n3 vss 3.2f  $ wire estimate, 0.4 fF per unit

* dac a branch 4
xrap4_0 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_1 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_2 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_3 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_4 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_5 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_6 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_7 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_8 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_9 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_10 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_11 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_12 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_13 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_14 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap4_15 inp a_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_0 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_1 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_2 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_3 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_4 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_5 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_6 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_7 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_8 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_9 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_10 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_11 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_12 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_13 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_14 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xran4_15 inn a_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsap4 a_c1p4 a_s4 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpsap4 a_c1p4 a_s4_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
xmnxap4 a_c1p4 a_x4 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpxap4 a_c1p4 a_x4_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
xmnsan4 a_c1n4 a_s4 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpsan4 a_c1n4 a_s4_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
xmnxan4 a_c1n4 a_x4 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpxan4 a_c1n4 a_x4_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
cwap4 a_c1p4 vss 6.4f  $ wire estimate, 0.4 fF per unit
cwan4 a_c1n4 vss 6.4f  $ wire estimate, 0.4 fF per unit

* dac a branch 5
xrap5_0 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_1 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_2 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_3 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_4 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_5 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_6 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_7 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_8 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_9 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_10 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_11 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_12 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_13 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_14 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_15 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_16 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_17 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_18 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_19 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_20 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_21 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_22 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_23 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_24 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_25 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_26 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_27 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_28 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_29 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_30 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrap5_31 inp a_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_0 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_1 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_2 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_3 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_4 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_5 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_6 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_7 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_8 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_9 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_10 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_11 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_12 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_13 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_14 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_15 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_16 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_17 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_18 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_19 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_20 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_21 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_22 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_23 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_24 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_25 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_26 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_27 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_28 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_29 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_30 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xran5_31 inn a_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsap5 a_c1p5 a_s5 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpsap5 a_c1p5 a_s5_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
xmnxap5 a_c1p5 a_x5 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpxap5 a_c1p5 a_x5_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
xmnsan5 a_c1n5 a_s5 dan vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpsan5 a_c1n5 a_s5_b dan vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
xmnxan5 a_c1n5 a_x5 dap vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpxan5 a_c1n5 a_x5_b dap vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
cwap5 a_c1p5 vss 12.8f  $ wire estimate, 0.4 fF per unit
cwan5 a_c1n5 vss 12.8f  $ wire estimate, 0.4 fF per unit

* output wire estimate
cwapout dap vss 20f  $ wire estimate
cwanout dan vss 20f  $ wire estimate

* dac b

* dac b branch 0
xrbp0_0 inp b_c1p0 vss sky130_fd_pr__res_high_po_0p35 l=100  $ 100 um for 100 kohm, own instance per unit for independent mismatch
xrbn0_0 inn b_c1n0 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsbp0 b_c1p0 b_s0 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1
xmpsbp0 b_c1p0 b_s0_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1
xmnxbp0 b_c1p0 b_x0 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1
xmpxbp0 b_c1p0 b_x0_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1
xmnsbn0 b_c1n0 b_s0 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1
xmpsbn0 b_c1n0 b_s0_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1
xmnxbn0 b_c1n0 b_x0 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1 mult=1
xmpxbn0 b_c1n0 b_x0_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1 mult=1
cwbp0 b_c1p0 vss 0.4f  $ wire estimate, 0.4 fF per unit
cwbn0 b_c1n0 vss 0.4f  $ wire estimate, 0.4 fF per unit

* dac b branch 1
xrbp1_0 inp b_c1p1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp1_1 inp b_c1p1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn1_0 inn b_c1n1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn1_1 inn b_c1n1 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsbp1 b_c1p1 b_s1 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpsbp1 b_c1p1 b_s1_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
xmnxbp1 b_c1p1 b_x1 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpxbp1 b_c1p1 b_x1_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
xmnsbn1 b_c1n1 b_s1 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpsbn1 b_c1n1 b_s1_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
xmnxbn1 b_c1n1 b_x1 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=2 mult=2
xmpxbn1 b_c1n1 b_x1_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
cwbp1 b_c1p1 vss 0.8f  $ wire estimate, 0.4 fF per unit
cwbn1 b_c1n1 vss 0.8f  $ wire estimate, 0.4 fF per unit

* dac b branch 2
xrbp2_0 inp b_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp2_1 inp b_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp2_2 inp b_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp2_3 inp b_c1p2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn2_0 inn b_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn2_1 inn b_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn2_2 inn b_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn2_3 inn b_c1n2 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsbp2 b_c1p2 b_s2 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpsbp2 b_c1p2 b_s2_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
xmnxbp2 b_c1p2 b_x2 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpxbp2 b_c1p2 b_x2_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
xmnsbn2 b_c1n2 b_s2 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpsbn2 b_c1n2 b_s2_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
xmnxbn2 b_c1n2 b_x2 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=4 mult=4
xmpxbn2 b_c1n2 b_x2_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4
cwbp2 b_c1p2 vss 1.6f  $ wire estimate, 0.4 fF per unit
cwbn2 b_c1n2 vss 1.6f  $ wire estimate, 0.4 fF per unit

* dac b branch 3
xrbp3_0 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp3_1 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp3_2 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp3_3 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp3_4 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp3_5 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp3_6 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp3_7 inp b_c1p3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_0 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_1 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_2 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_3 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_4 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_5 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_6 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn3_7 inn b_c1n3 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsbp3 b_c1p3 b_s3 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpsbp3 b_c1p3 b_s3_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
xmnxbp3 b_c1p3 b_x3 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpxbp3 b_c1p3 b_x3_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
xmnsbn3 b_c1n3 b_s3 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpsbn3 b_c1n3 b_s3_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
xmnxbn3 b_c1n3 b_x3 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=8 mult=8
xmpxbn3 b_c1n3 b_x3_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
cwbp3 b_c1p3 vss 3.2f  $ wire estimate, 0.4 fF per unit
cwbn3 b_c1n3 vss 3.2f  $ wire estimate, 0.4 fF per unit

* dac b branch 4
xrbp4_0 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_1 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_2 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_3 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_4 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_5 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_6 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_7 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_8 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_9 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_10 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_11 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_12 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_13 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_14 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp4_15 inp b_c1p4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_0 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_1 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_2 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_3 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_4 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_5 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_6 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_7 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_8 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_9 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_10 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_11 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_12 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_13 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_14 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn4_15 inn b_c1n4 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsbp4 b_c1p4 b_s4 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpsbp4 b_c1p4 b_s4_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
xmnxbp4 b_c1p4 b_x4 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpxbp4 b_c1p4 b_x4_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
xmnsbn4 b_c1n4 b_s4 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpsbn4 b_c1n4 b_s4_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
xmnxbn4 b_c1n4 b_x4 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=16 mult=16
xmpxbn4 b_c1n4 b_x4_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16 mult=16
cwbp4 b_c1p4 vss 6.4f  $ wire estimate, 0.4 fF per unit
cwbn4 b_c1n4 vss 6.4f  $ wire estimate, 0.4 fF per unit

* dac b branch 5
xrbp5_0 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_1 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_2 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_3 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_4 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_5 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_6 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_7 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_8 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_9 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_10 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_11 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_12 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_13 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_14 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_15 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_16 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_17 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_18 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_19 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_20 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_21 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_22 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_23 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_24 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_25 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_26 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_27 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_28 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_29 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_30 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbp5_31 inp b_c1p5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_0 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_1 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_2 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_3 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_4 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_5 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_6 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_7 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_8 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_9 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_10 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_11 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_12 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_13 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_14 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_15 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_16 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_17 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_18 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_19 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_20 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_21 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_22 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_23 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_24 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_25 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_26 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_27 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_28 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_29 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_30 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrbn5_31 inn b_c1n5 vss sky130_fd_pr__res_high_po_0p35 l=100
xmnsbp5 b_c1p5 b_s5 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpsbp5 b_c1p5 b_s5_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
xmnxbp5 b_c1p5 b_x5 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpxbp5 b_c1p5 b_x5_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
xmnsbn5 b_c1n5 b_s5 dbn vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpsbn5 b_c1n5 b_s5_b dbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
xmnxbn5 b_c1n5 b_x5 dbp vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=32 mult=32
xmpxbn5 b_c1n5 b_x5_b dbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
cwbp5 b_c1p5 vss 12.8f  $ wire estimate, 0.4 fF per unit
cwbn5 b_c1n5 vss 12.8f  $ wire estimate, 0.4 fF per unit

* output wire estimate
cwbpout dbp vss 20f  $ wire estimate
cwbnout dbn vss 20f  $ wire estimate
.ends rdac_pair
