* colcore and outlatch cut down to a few devices, for the draw probes
.subckt colcore bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd vss
X0 dlb xwrite_went xwrite_ndlb vss sky130_fd_pr__nfet_01v8 ad=0.42 pd=2.42 as=0.42 ps=2.42 w=2 l=0.15
X11 xsense_tail dl xsense_dp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.4
X17 xsense_xp2 dl xsense_tail vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.3
X21 xsense_tail dlb xsense_dn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.4
X4 vdd xsense_t3b xsense_enp3_m vdd sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X40 dl dl dl vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.4
X41 xsense_tail dlb xsense_xn0 vss sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.3
C0 dl vss 1.2f
.ends
.subckt outlatch outp outn q vdd vss
XMPIP1 outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMNIP1 outp_b outp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMPIN1 outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMNIN1 outn_b outn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
.ends
