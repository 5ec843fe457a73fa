.subckt rdac_pair inp inn dap dan dbp dbn
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b
+ a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b
+ b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b
+ vdda vss

* the units of a branch sit in groups of four with their own switch set beside them, so every c1 node
* is local and carries the same capacitance per unit. a switch set per unit would quadruple the
* simulated devices and the cost of every whole-scanner run

* dac a

* dac a branch 0, 1 unit a side
xap0_0 inp dap dan a_s0 a_s0_b a_x0 a_x0_b vdda vss rdac_group1
xan0_0 inn dan dap a_s0 a_s0_b a_x0 a_x0_b vdda vss rdac_group1

* dac a branch 1, 2 units a side
xap1_0 inp dap dan a_s1 a_s1_b a_x1 a_x1_b vdda vss rdac_group2
xan1_0 inn dan dap a_s1 a_s1_b a_x1 a_x1_b vdda vss rdac_group2

* dac a branch 2, 4 units a side
xap2_0 inp dap dan a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_group4
xan2_0 inn dan dap a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_group4

* dac a branch 3, 8 units a side
xap3_0 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_group4
xap3_1 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_group4
xan3_0 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_group4
xan3_1 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_group4

* dac a branch 4, 16 units a side
xap4_0 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4
xap4_1 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4
xap4_2 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4
xap4_3 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4
xan4_0 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4
xan4_1 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4
xan4_2 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4
xan4_3 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_group4

* dac a branch 5, 32 units a side
xap5_0 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xap5_1 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xap5_2 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xap5_3 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xap5_4 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xap5_5 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xap5_6 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xap5_7 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_0 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_1 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_2 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_3 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_4 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_5 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_6 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4
xan5_7 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_group4

* dac b

* dac b branch 0, 1 unit a side
xbp0_0 inp dbp dbn b_s0 b_s0_b b_x0 b_x0_b vdda vss rdac_group1
xbn0_0 inn dbn dbp b_s0 b_s0_b b_x0 b_x0_b vdda vss rdac_group1

* dac b branch 1, 2 units a side
xbp1_0 inp dbp dbn b_s1 b_s1_b b_x1 b_x1_b vdda vss rdac_group2
xbn1_0 inn dbn dbp b_s1 b_s1_b b_x1 b_x1_b vdda vss rdac_group2

* dac b branch 2, 4 units a side
xbp2_0 inp dbp dbn b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_group4
xbn2_0 inn dbn dbp b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_group4

* dac b branch 3, 8 units a side
xbp3_0 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_group4
xbp3_1 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_group4
xbn3_0 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_group4
xbn3_1 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_group4

* dac b branch 4, 16 units a side
xbp4_0 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4
xbp4_1 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4
xbp4_2 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4
xbp4_3 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4
xbn4_0 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4
xbn4_1 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4
xbn4_2 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4
xbn4_3 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_group4

* dac b branch 5, 32 units a side
xbp5_0 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbp5_1 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbp5_2 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbp5_3 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbp5_4 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbp5_5 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbp5_6 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbp5_7 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_0 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_1 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_2 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_3 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_4 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_5 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_6 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4
xbn5_7 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_group4

.ends rdac_pair

.subckt rdac_group1 in straight crossed s s_b x x_b vdda vss
xres0 in c1 vss sky130_fd_pr__res_high_po_0p35 l=100  $ 100 um for 100 kohm
xns c1 s straight vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ wider than 1.3 um, because a narrow nmos conducts less per unit near cut-off (ss, -40 c), and no wider, to hold r_unit c1 under 0.6 ns at slow and 85 c
xps c1 s_b straight vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ least width, to hold c1 down
xnx c1 x crossed vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xpx c1 x_b crossed vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rdac_group1

.subckt rdac_group2 in straight crossed s s_b x x_b vdda vss
xres0 in c1 vss sky130_fd_pr__res_high_po_0p35 l=100
xres1 in c1 vss sky130_fd_pr__res_high_po_0p35 l=100
xns c1 s straight vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit width per unit
xps c1 s_b straight vdda sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnx c1 x crossed vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xpx c1 x_b crossed vdda sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends rdac_group2

.subckt rdac_group4 in straight crossed s s_b x x_b vdda vss
xres0 in c1 vss sky130_fd_pr__res_high_po_0p35 l=100
xres1 in c1 vss sky130_fd_pr__res_high_po_0p35 l=100
xres2 in c1 vss sky130_fd_pr__res_high_po_0p35 l=100
xres3 in c1 vss sky130_fd_pr__res_high_po_0p35 l=100
xns c1 s straight vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ unit width per unit
xps c1 s_b straight vdda sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnx c1 x crossed vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xpx c1 x_b crossed vdda sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends rdac_group4
