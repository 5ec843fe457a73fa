.subckt rdac_pair inp inn dap dan dbp dbn
+ a_s0 a_s0_b a_x0 a_x0_b a_s1 a_s1_b a_x1 a_x1_b a_s2 a_s2_b a_x2 a_x2_b
+ a_s3 a_s3_b a_x3 a_x3_b a_s4 a_s4_b a_x4 a_x4_b a_s5 a_s5_b a_x5 a_x5_b
+ b_s0 b_s0_b b_x0 b_x0_b b_s1 b_s1_b b_x1 b_x1_b b_s2 b_s2_b b_x2 b_x2_b
+ b_s3 b_s3_b b_x3 b_x3_b b_s4 b_s4_b b_x4 b_x4_b b_s5 b_s5_b b_x5 b_x5_b
+ vdda vss

* dac a

* dac a branch 0, 1 unit a side
xap0_0 inp dap dan a_s0 a_s0_b a_x0 a_x0_b vdda vss rdac_unit
xan0_0 inn dan dap a_s0 a_s0_b a_x0 a_x0_b vdda vss rdac_unit

* dac a branch 1, 2 units a side
xap1_0 inp dap dan a_s1 a_s1_b a_x1 a_x1_b vdda vss rdac_unit
xap1_1 inp dap dan a_s1 a_s1_b a_x1 a_x1_b vdda vss rdac_unit
xan1_0 inn dan dap a_s1 a_s1_b a_x1 a_x1_b vdda vss rdac_unit
xan1_1 inn dan dap a_s1 a_s1_b a_x1 a_x1_b vdda vss rdac_unit

* dac a branch 2, 4 units a side
xap2_0 inp dap dan a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit
xap2_1 inp dap dan a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit
xap2_2 inp dap dan a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit
xap2_3 inp dap dan a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit
xan2_0 inn dan dap a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit
xan2_1 inn dan dap a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit
xan2_2 inn dan dap a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit
xan2_3 inn dan dap a_s2 a_s2_b a_x2 a_x2_b vdda vss rdac_unit

* dac a branch 3, 8 units a side
xap3_0 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xap3_1 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xap3_2 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xap3_3 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xap3_4 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xap3_5 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xap3_6 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xap3_7 inp dap dan a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_0 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_1 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_2 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_3 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_4 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_5 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_6 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit
xan3_7 inn dan dap a_s3 a_s3_b a_x3 a_x3_b vdda vss rdac_unit

* dac a branch 4, 16 units a side
xap4_0 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_1 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_2 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_3 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_4 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_5 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_6 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_7 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_8 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_9 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_10 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_11 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_12 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_13 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_14 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xap4_15 inp dap dan a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_0 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_1 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_2 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_3 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_4 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_5 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_6 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_7 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_8 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_9 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_10 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_11 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_12 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_13 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_14 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit
xan4_15 inn dan dap a_s4 a_s4_b a_x4 a_x4_b vdda vss rdac_unit

* dac a branch 5, 32 units a side
xap5_0 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_1 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_2 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_3 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_4 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_5 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_6 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_7 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_8 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_9 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_10 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_11 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_12 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_13 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_14 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_15 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_16 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_17 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_18 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_19 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_20 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_21 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_22 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_23 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_24 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_25 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_26 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_27 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_28 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_29 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_30 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xap5_31 inp dap dan a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_0 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_1 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_2 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_3 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_4 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_5 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_6 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_7 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_8 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_9 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_10 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_11 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_12 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_13 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_14 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_15 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_16 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_17 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_18 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_19 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_20 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_21 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_22 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_23 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_24 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_25 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_26 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_27 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_28 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_29 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_30 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit
xan5_31 inn dan dap a_s5 a_s5_b a_x5 a_x5_b vdda vss rdac_unit

* dac b

* dac b branch 0, 1 unit a side
xbp0_0 inp dbp dbn b_s0 b_s0_b b_x0 b_x0_b vdda vss rdac_unit
xbn0_0 inn dbn dbp b_s0 b_s0_b b_x0 b_x0_b vdda vss rdac_unit

* dac b branch 1, 2 units a side
xbp1_0 inp dbp dbn b_s1 b_s1_b b_x1 b_x1_b vdda vss rdac_unit
xbp1_1 inp dbp dbn b_s1 b_s1_b b_x1 b_x1_b vdda vss rdac_unit
xbn1_0 inn dbn dbp b_s1 b_s1_b b_x1 b_x1_b vdda vss rdac_unit
xbn1_1 inn dbn dbp b_s1 b_s1_b b_x1 b_x1_b vdda vss rdac_unit

* dac b branch 2, 4 units a side
xbp2_0 inp dbp dbn b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit
xbp2_1 inp dbp dbn b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit
xbp2_2 inp dbp dbn b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit
xbp2_3 inp dbp dbn b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit
xbn2_0 inn dbn dbp b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit
xbn2_1 inn dbn dbp b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit
xbn2_2 inn dbn dbp b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit
xbn2_3 inn dbn dbp b_s2 b_s2_b b_x2 b_x2_b vdda vss rdac_unit

* dac b branch 3, 8 units a side
xbp3_0 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbp3_1 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbp3_2 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbp3_3 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbp3_4 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbp3_5 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbp3_6 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbp3_7 inp dbp dbn b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_0 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_1 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_2 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_3 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_4 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_5 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_6 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit
xbn3_7 inn dbn dbp b_s3 b_s3_b b_x3 b_x3_b vdda vss rdac_unit

* dac b branch 4, 16 units a side
xbp4_0 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_1 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_2 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_3 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_4 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_5 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_6 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_7 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_8 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_9 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_10 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_11 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_12 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_13 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_14 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbp4_15 inp dbp dbn b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_0 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_1 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_2 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_3 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_4 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_5 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_6 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_7 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_8 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_9 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_10 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_11 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_12 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_13 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_14 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit
xbn4_15 inn dbn dbp b_s4 b_s4_b b_x4 b_x4_b vdda vss rdac_unit

* dac b branch 5, 32 units a side
xbp5_0 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_1 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_2 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_3 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_4 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_5 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_6 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_7 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_8 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_9 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_10 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_11 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_12 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_13 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_14 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_15 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_16 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_17 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_18 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_19 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_20 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_21 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_22 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_23 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_24 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_25 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_26 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_27 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_28 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_29 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_30 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbp5_31 inp dbp dbn b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_0 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_1 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_2 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_3 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_4 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_5 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_6 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_7 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_8 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_9 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_10 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_11 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_12 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_13 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_14 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_15 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_16 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_17 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_18 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_19 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_20 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_21 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_22 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_23 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_24 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_25 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_26 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_27 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_28 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_29 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_30 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit
xbn5_31 inn dbn dbp b_s5 b_s5_b b_x5 b_x5_b vdda vss rdac_unit

.ends rdac_pair

.subckt rdac_unit in straight crossed s s_b x x_b vdda vss
xres in c1 vss sky130_fd_pr__res_high_po_0p35 l=100  $ 100 um for 100 kohm
xns c1 s straight vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ least width that keeps switch mismatch out of the dnl
xps c1 s_b straight vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ holds the on resistance near 2.6 % of r_unit at mid-supply
xnx c1 x crossed vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpx c1 x_b crossed vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends rdac_unit
