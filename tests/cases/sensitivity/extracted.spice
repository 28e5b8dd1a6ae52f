.subckt colcore bl0 bl1 blb0 blb1 sel0 selb0 dl dlb outp outn vdd vss
X5 dl sel0 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X92 dlb selb0 blb0 vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.42 as=0.355 ps=2.71 w=1 l=0.15
X184 dl selb0 bl0 vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.42 as=0.355 ps=2.71 w=1 l=0.15
X185 bl1 selb0 dl vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.42 as=0.355 ps=2.71 w=1 l=0.15
X23 xsense_dp dl xsense_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=0.4
X52 xsense_tail dl xsense_dp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.4
X60 xsense_tail dl xsense_xp0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.4
C0 dl vss 3.1f
.ends colcore
