v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 column decoder: selK high and selbK low exactly when {a1,a0} = K} -300 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=a0}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=a1}
C {opin.sym} -300 -180 0 0 {name=p3 lab=sel0}
C {opin.sym} -300 -150 0 0 {name=p4 lab=sel1}
C {opin.sym} -300 -120 0 0 {name=p5 lab=sel2}
C {opin.sym} -300 -90 0 0 {name=p6 lab=sel3}
C {opin.sym} -300 -60 0 0 {name=p7 lab=selb0}
C {opin.sym} -300 -30 0 0 {name=p8 lab=selb1}
C {opin.sym} -300 0 0 0 {name=p9 lab=selb2}
C {opin.sym} -300 30 0 0 {name=p10 lab=selb3}
C {iopin.sym} -300 60 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 90 0 0 {name=p12 lab=vss}
T {input complement, two NAND inputs} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA0 L=0.18 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a0b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input complement, two NAND inputs} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA0 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=a0b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a0}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {input complement, two NAND inputs} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA1 L=0.18 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=a1b}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {input complement, two NAND inputs} 840 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=a1b}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {decode NAND2, drives two driver inputs} -60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPD0A L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=a0b}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=n0}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {decode NAND2, drives two driver inputs} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPD0B L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=a1b}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=n0}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vdd}
T {decode NAND2, drives two driver inputs} 540 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MND0A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=n0}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=a0b}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=nd0}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vss}
T {decode NAND2, drives two driver inputs} 840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MND0B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=nd0}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=a1b}
C {lab_pin.sym} 920 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=vss}
T {sel driver, 8 mux NMOS gates and 60 um of wire} -60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPS0 L=0.18 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=n0}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=sel0}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {sel driver, 8 mux NMOS gates and 60 um of wire} 240 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNS0 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 1 {name=l37 lab=sel0}
C {lab_pin.sym} 280 520 0 0 {name=l38 lab=n0}
C {lab_pin.sym} 320 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l40 lab=vss}
T {phase splitter for selb} 540 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPM0 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l42 lab=n0}
C {lab_pin.sym} 620 550 0 1 {name=l43 lab=m0}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=vdd}
T {phase splitter for selb} 840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNM0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=m0}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=n0}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=vss}
T {selb driver, 8 mux PMOS gates and 60 um of wire} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPB0 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=m0}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=selb0}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
T {selb driver, 8 mux PMOS gates and 60 um of wire} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNB0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 750 0 1 {name=l53 lab=selb0}
C {lab_pin.sym} 280 780 0 0 {name=l54 lab=m0}
C {lab_pin.sym} 320 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l56 lab=vss}
T {decode NAND2, drives two driver inputs} 540 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPD1A L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l58 lab=a0}
C {lab_pin.sym} 620 810 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 620 780 0 1 {name=l60 lab=vdd}
T {decode NAND2, drives two driver inputs} 840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPD1B L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 880 780 0 0 {name=l62 lab=a1b}
C {lab_pin.sym} 920 810 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 920 780 0 1 {name=l64 lab=vdd}
T {decode NAND2, drives two driver inputs} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MND1A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=n1}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=a0}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=nd1}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vss}
T {decode NAND2, drives two driver inputs} 240 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MND1B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1010 0 1 {name=l69 lab=nd1}
C {lab_pin.sym} 280 1040 0 0 {name=l70 lab=a1b}
C {lab_pin.sym} 320 1070 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 1040 0 1 {name=l72 lab=vss}
T {sel driver, 8 mux NMOS gates and 60 um of wire} 540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MPS1 L=0.18 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1010 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 1040 0 0 {name=l74 lab=n1}
C {lab_pin.sym} 620 1070 0 1 {name=l75 lab=sel1}
C {lab_pin.sym} 620 1040 0 1 {name=l76 lab=vdd}
T {sel driver, 8 mux NMOS gates and 60 um of wire} 840 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MNS1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1010 0 1 {name=l77 lab=sel1}
C {lab_pin.sym} 880 1040 0 0 {name=l78 lab=n1}
C {lab_pin.sym} 920 1070 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l80 lab=vss}
T {phase splitter for selb} -60 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPM1 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=m1}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
T {phase splitter for selb} 240 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1270 0 1 {name=l85 lab=m1}
C {lab_pin.sym} 280 1300 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 320 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l88 lab=vss}
T {selb driver, 8 mux PMOS gates and 60 um of wire} 540 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MPB1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l90 lab=m1}
C {lab_pin.sym} 620 1330 0 1 {name=l91 lab=selb1}
C {lab_pin.sym} 620 1300 0 1 {name=l92 lab=vdd}
T {selb driver, 8 mux PMOS gates and 60 um of wire} 840 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1270 0 1 {name=l93 lab=selb1}
C {lab_pin.sym} 880 1300 0 0 {name=l94 lab=m1}
C {lab_pin.sym} 920 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l96 lab=vss}
T {decode NAND2, drives two driver inputs} -60 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPD2A L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=a0b}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=n2}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=vdd}
T {decode NAND2, drives two driver inputs} 240 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MPD2B L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1530 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 280 1560 0 0 {name=l102 lab=a1}
C {lab_pin.sym} 320 1590 0 1 {name=l103 lab=n2}
C {lab_pin.sym} 320 1560 0 1 {name=l104 lab=vdd}
T {decode NAND2, drives two driver inputs} 540 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MND2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1530 0 1 {name=l105 lab=n2}
C {lab_pin.sym} 580 1560 0 0 {name=l106 lab=a0b}
C {lab_pin.sym} 620 1590 0 1 {name=l107 lab=nd2}
C {lab_pin.sym} 620 1560 0 1 {name=l108 lab=vss}
T {decode NAND2, drives two driver inputs} 840 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MND2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1530 0 1 {name=l109 lab=nd2}
C {lab_pin.sym} 880 1560 0 0 {name=l110 lab=a1}
C {lab_pin.sym} 920 1590 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=l112 lab=vss}
T {sel driver, 8 mux NMOS gates and 60 um of wire} -60 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPS2 L=0.18 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1790 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 20 1850 0 1 {name=l115 lab=sel2}
C {lab_pin.sym} 20 1820 0 1 {name=l116 lab=vdd}
T {sel driver, 8 mux NMOS gates and 60 um of wire} 240 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MNS2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1790 0 1 {name=l117 lab=sel2}
C {lab_pin.sym} 280 1820 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 320 1850 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 320 1820 0 1 {name=l120 lab=vss}
T {phase splitter for selb} 540 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=MPM2 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1790 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 580 1820 0 0 {name=l122 lab=n2}
C {lab_pin.sym} 620 1850 0 1 {name=l123 lab=m2}
C {lab_pin.sym} 620 1820 0 1 {name=l124 lab=vdd}
T {phase splitter for selb} 840 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1790 0 1 {name=l125 lab=m2}
C {lab_pin.sym} 880 1820 0 0 {name=l126 lab=n2}
C {lab_pin.sym} 920 1850 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 1820 0 1 {name=l128 lab=vss}
T {selb driver, 8 mux PMOS gates and 60 um of wire} -60 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPB2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2050 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l130 lab=m2}
C {lab_pin.sym} 20 2110 0 1 {name=l131 lab=selb2}
C {lab_pin.sym} 20 2080 0 1 {name=l132 lab=vdd}
T {selb driver, 8 mux PMOS gates and 60 um of wire} 240 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=MNB2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2050 0 1 {name=l133 lab=selb2}
C {lab_pin.sym} 280 2080 0 0 {name=l134 lab=m2}
C {lab_pin.sym} 320 2110 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 2080 0 1 {name=l136 lab=vss}
T {decode NAND2, drives two driver inputs} 540 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=MPD3A L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2050 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 2080 0 0 {name=l138 lab=a0}
C {lab_pin.sym} 620 2110 0 1 {name=l139 lab=n3}
C {lab_pin.sym} 620 2080 0 1 {name=l140 lab=vdd}
T {decode NAND2, drives two driver inputs} 840 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=MPD3B L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2050 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 880 2080 0 0 {name=l142 lab=a1}
C {lab_pin.sym} 920 2110 0 1 {name=l143 lab=n3}
C {lab_pin.sym} 920 2080 0 1 {name=l144 lab=vdd}
T {decode NAND2, drives two driver inputs} -60 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MND3A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2310 0 1 {name=l145 lab=n3}
C {lab_pin.sym} -20 2340 0 0 {name=l146 lab=a0}
C {lab_pin.sym} 20 2370 0 1 {name=l147 lab=nd3}
C {lab_pin.sym} 20 2340 0 1 {name=l148 lab=vss}
T {decode NAND2, drives two driver inputs} 240 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=MND3B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2310 0 1 {name=l149 lab=nd3}
C {lab_pin.sym} 280 2340 0 0 {name=l150 lab=a1}
C {lab_pin.sym} 320 2370 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 2340 0 1 {name=l152 lab=vss}
T {sel driver, 8 mux NMOS gates and 60 um of wire} 540 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2340 0 0 {name=MPS3 L=0.18 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2310 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 580 2340 0 0 {name=l154 lab=n3}
C {lab_pin.sym} 620 2370 0 1 {name=l155 lab=sel3}
C {lab_pin.sym} 620 2340 0 1 {name=l156 lab=vdd}
T {sel driver, 8 mux NMOS gates and 60 um of wire} 840 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=MNS3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2310 0 1 {name=l157 lab=sel3}
C {lab_pin.sym} 880 2340 0 0 {name=l158 lab=n3}
C {lab_pin.sym} 920 2370 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 920 2340 0 1 {name=l160 lab=vss}
T {phase splitter for selb} -60 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPM3 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l162 lab=n3}
C {lab_pin.sym} 20 2630 0 1 {name=l163 lab=m3}
C {lab_pin.sym} 20 2600 0 1 {name=l164 lab=vdd}
T {phase splitter for selb} 240 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2570 0 1 {name=l165 lab=m3}
C {lab_pin.sym} 280 2600 0 0 {name=l166 lab=n3}
C {lab_pin.sym} 320 2630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 320 2600 0 1 {name=l168 lab=vss}
T {selb driver, 8 mux PMOS gates and 60 um of wire} 540 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=MPB3 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 580 2600 0 0 {name=l170 lab=m3}
C {lab_pin.sym} 620 2630 0 1 {name=l171 lab=selb3}
C {lab_pin.sym} 620 2600 0 1 {name=l172 lab=vdd}
T {selb driver, 8 mux PMOS gates and 60 um of wire} 840 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MNB3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2570 0 1 {name=l173 lab=selb3}
C {lab_pin.sym} 880 2600 0 0 {name=l174 lab=m3}
C {lab_pin.sym} 920 2630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 920 2600 0 1 {name=l176 lab=vss}
