.subckt cml_buffer clkp clkn ibias nbias clk2x clk2x_b vdda vddd vss

* bias reference, nfet_01v8 w=4 l=1 carries 20 uA at nbias
xdiode ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode
xrgate ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=2 $ ties the diode gate, filters nbias

* input pair
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x mirror, 160 uA
xinp cn clkp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the tail in saturation at slow and 0.9 V in
xinn cp clkn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadp vdda cp vss sky130_fd_pr__res_high_po_0p35 l=3.3 $ 3 kohm, 0.5 V swing
xloadn vdda cn vss sky130_fd_pr__res_high_po_0p35 l=3.3

* converters
xconvp cp cn nbias midp clk2x vdda vddd vss cml_to_cmos
xconvn cn cp nbias midn clk2x_b vdda vddd vss cml_to_cmos

* cross-coupled pairs
* each edge is set by whichever converter switches first, and clk2x and clk2x_b stay complementary,
* so the divider's master and slave latches are never written at the same time
xxmpn midn midp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxmpp midn midp vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xxmnn midp midn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxmnp midp midn vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xxopn clk2x_b clk2x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxopp clk2x_b clk2x vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxonn clk2x clk2x_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxonp clk2x clk2x_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt cml_to_cmos inp inn nbias mid out vdda vddd vss

* symmetric ota with rail to rail output
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 4.5x mirror, 90 uA
xin1 up inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupdiode up up vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kept small, a larger pair slows the node more than it matches
xupmirror sw up vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdndiode dn dn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnmirror nd dn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnddiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.5 for matching
xndmirror sw nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keep-alive
* about 0.5 uA holds each diode on while its side is off, so the mirror restarts from a fixed
* level. Without it the off node drifts by leakage and the restart delay follows the mismatch.
xupbleed up nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnbleed dn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cmos outputs
xi1n mid sw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1p mid sw vddd vddd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xi2n out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p out mid vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p skew, equal rise and fall
.ends
