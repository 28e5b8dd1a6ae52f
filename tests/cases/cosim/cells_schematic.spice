* colcore's schematic with the amplifier as a subcircuit, cut down to a few devices, for the draw probes
.subckt sense_amp inp inn sae tm t0 t1 t2 t3 t4 outp outn vdd vss
XMINP0 dp inp tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=1 mult=1 m=1
XMINN0 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=1 mult=1 m=1
XMTAIL tail sae vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XMFP0_0 xp0 inp tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 mult=1 m=1
XMFN0_0 xn0 inn tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 mult=1 m=1
.ends
.subckt colcore bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd vss
xpre0 bl0 blb0 preb vdd precharge
xsense dl dlb sae tm t0 t1 t2 t3 t4 outp outn vdd vss sense_amp
cdl dl vss 3f
.ends colcore
.subckt outlatch outp outn q vdd vss
XMPIP1 outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMNIP1 outp_b outp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMPIN1 outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMNIN1 outn_b outn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
.ends
