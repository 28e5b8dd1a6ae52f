v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4:1 column mux: transmission gates from blK and blbK to dl and dlb, NMOS gate selK, PMOS gate selbK} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=bl0}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=bl1}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=bl2}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=bl3}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=blb0}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=blb1}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=blb2}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=blb3}
C {ipin.sym} -300 0 0 0 {name=p9 lab=sel0}
C {ipin.sym} -300 30 0 0 {name=p10 lab=sel1}
C {ipin.sym} -300 60 0 0 {name=p11 lab=sel2}
C {ipin.sym} -300 90 0 0 {name=p12 lab=sel3}
C {ipin.sym} -300 120 0 0 {name=p13 lab=selb0}
C {ipin.sym} -300 150 0 0 {name=p14 lab=selb1}
C {ipin.sym} -300 180 0 0 {name=p15 lab=selb2}
C {ipin.sym} -300 210 0 0 {name=p16 lab=selb3}
C {iopin.sym} -300 240 0 0 {name=p17 lab=dl}
C {iopin.sym} -300 270 0 0 {name=p18 lab=dlb}
C {iopin.sym} -300 300 0 0 {name=p19 lab=vdd}
C {iopin.sym} -300 330 0 0 {name=p20 lab=vss}
T {NMOS, in series with the write driver it pulls the bitline low} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bl0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=dl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {PMOS, passes the read split near vdd} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPT0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=dl}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=selb0}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=bl0}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {NMOS, in series with the write driver it pulls the bitline low} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=blb0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=dlb}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {PMOS, passes the read split near vdd} 840 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPC0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=dlb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=selb0}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=blb0}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {NMOS, in series with the write driver it pulls the bitline low} -60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNT1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=bl1}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=dl}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {PMOS, passes the read split near vdd} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPT1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=dl}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=selb1}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=bl1}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vdd}
T {NMOS, in series with the write driver it pulls the bitline low} 540 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNC1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=blb1}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=dlb}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vss}
T {PMOS, passes the read split near vdd} 840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPC1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=dlb}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=selb1}
C {lab_pin.sym} 920 290 0 1 {name=l31 lab=blb1}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=vdd}
T {NMOS, in series with the write driver it pulls the bitline low} -60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNT2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=bl2}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=sel2}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=dl}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {PMOS, passes the read split near vdd} 240 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPT2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 1 {name=l37 lab=dl}
C {lab_pin.sym} 280 520 0 0 {name=l38 lab=selb2}
C {lab_pin.sym} 320 550 0 1 {name=l39 lab=bl2}
C {lab_pin.sym} 320 520 0 1 {name=l40 lab=vdd}
T {NMOS, in series with the write driver it pulls the bitline low} 540 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNC2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=blb2}
C {lab_pin.sym} 580 520 0 0 {name=l42 lab=sel2}
C {lab_pin.sym} 620 550 0 1 {name=l43 lab=dlb}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=vss}
T {PMOS, passes the read split near vdd} 840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPC2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=dlb}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=selb2}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=blb2}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=vdd}
T {NMOS, in series with the write driver it pulls the bitline low} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNT3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=bl3}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=sel3}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=dl}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {PMOS, passes the read split near vdd} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPT3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 750 0 1 {name=l53 lab=dl}
C {lab_pin.sym} 280 780 0 0 {name=l54 lab=selb3}
C {lab_pin.sym} 320 810 0 1 {name=l55 lab=bl3}
C {lab_pin.sym} 320 780 0 1 {name=l56 lab=vdd}
T {NMOS, in series with the write driver it pulls the bitline low} 540 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNC3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 1 {name=l57 lab=blb3}
C {lab_pin.sym} 580 780 0 0 {name=l58 lab=sel3}
C {lab_pin.sym} 620 810 0 1 {name=l59 lab=dlb}
C {lab_pin.sym} 620 780 0 1 {name=l60 lab=vss}
T {PMOS, passes the read split near vdd} 840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPC3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 750 0 1 {name=l61 lab=dlb}
C {lab_pin.sym} 880 780 0 0 {name=l62 lab=selb3}
C {lab_pin.sym} 920 810 0 1 {name=l63 lab=blb3}
C {lab_pin.sym} 920 780 0 1 {name=l64 lab=vdd}
