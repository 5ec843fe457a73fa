.subckt nonoverlap clk clk_b phase_a phase_b vddd vss

* phase a gate
xnandan1 na clk nandas vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandan2 nandas lateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandap1 na clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandap2 na lateb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase a gap delay
xda1n da1 na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the gap
xda1p da1 na vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xda2n da2 da1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda2p da2 da1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xda3n da3 da2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda3p da3 da2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xda4n latea da3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda4p latea da3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase a output
xoa1n oa1 na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoa1p oa1 na vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoa2n oa2 oa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoa2p oa2 oa1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoa3n phase_a oa2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two driver inputs
xoa3p phase_a oa2 vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase b gate
xnandbn1 nb clk_b nandbs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandbn2 nandbs latea vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandbp1 nb clk_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandbp2 nb latea vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase b gap delay
xdb1n db1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the gap
xdb1p db1 nb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb2n db2 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb2p db2 db1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb3n db3 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb3p db3 db2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb4n lateb db3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb4p lateb db3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase b output
xob1n ob1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob1p ob1 nb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob2n ob2 ob1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob2p ob2 ob1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob3n phase_b ob2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two driver inputs
xob3p phase_b ob2 vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
