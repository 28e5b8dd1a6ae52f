v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static master-slave flip-flop, rising edge. Master is transparent while clk is low, slave while clk is high. clk and clkb come from the shared clock buffer in ctrl} -300 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 -195 0 0 {name=p7 lab=clkb}
C {opin.sym} -300 -180 0 0 {name=p3 lab=q}
C {opin.sym} -300 -150 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=vss}
T {master input TG, minimum} -60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=d}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=m1}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {master input TG, minimum} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPT1 L=0.18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=m1}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=d}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vdd}
T {master forward inverter, drives the slave TG and s1} 540 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPM1 L=0.18 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=m2}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vdd}
T {master forward inverter, drives the slave TG and s1} 840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNM1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=m2}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 920 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=vss}
T {master keeper, weak} -60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPM2 L=0.18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=m2}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=mf}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {master keeper, weak} 240 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 1 {name=l37 lab=mf}
C {lab_pin.sym} 280 520 0 0 {name=l38 lab=m2}
C {lab_pin.sym} 320 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l40 lab=vss}
T {master keeper TG, minimum} 540 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=mf}
C {lab_pin.sym} 580 520 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 550 0 1 {name=l43 lab=m1}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=vss}
T {master keeper TG, minimum} 840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPT2 L=0.18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=m1}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=mf}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=vdd}
T {slave input TG, minimum} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=m2}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {slave input TG, minimum} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPT3 L=0.18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 750 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 280 780 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 320 810 0 1 {name=l55 lab=m2}
C {lab_pin.sym} 320 780 0 1 {name=l56 lab=vdd}
T {slave forward inverter} 540 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPS1 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 620 810 0 1 {name=l59 lab=s2}
C {lab_pin.sym} 620 780 0 1 {name=l60 lab=vdd}
T {slave forward inverter} 840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 750 0 1 {name=l61 lab=s2}
C {lab_pin.sym} 880 780 0 0 {name=l62 lab=s1}
C {lab_pin.sym} 920 810 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l64 lab=vss}
T {slave keeper, weak} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPS2 L=0.18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=s2}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=sf}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdd}
T {slave keeper, weak} 240 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1010 0 1 {name=l69 lab=sf}
C {lab_pin.sym} 280 1040 0 0 {name=l70 lab=s2}
C {lab_pin.sym} 320 1070 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 1040 0 1 {name=l72 lab=vss}
T {slave keeper TG, minimum} 540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MNT4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1010 0 1 {name=l73 lab=sf}
C {lab_pin.sym} 580 1040 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 620 1070 0 1 {name=l75 lab=s1}
C {lab_pin.sym} 620 1040 0 1 {name=l76 lab=vss}
T {slave keeper TG, minimum} 840 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MPT4 L=0.18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1010 0 1 {name=l77 lab=s1}
C {lab_pin.sym} 880 1040 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 920 1070 0 1 {name=l79 lab=sf}
C {lab_pin.sym} 920 1040 0 1 {name=l80 lab=vdd}
T {q driver, 20 fF of predecoder input and wire} -60 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPQ L=0.18 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=q}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
T {q driver, 20 fF of predecoder input and wire} 240 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1270 0 1 {name=l85 lab=q}
C {lab_pin.sym} 280 1300 0 0 {name=l86 lab=s1}
C {lab_pin.sym} 320 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l88 lab=vss}
T {qb driver, 20 fF of predecoder input and wire} 540 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MPQB L=0.18 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 620 1330 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 620 1300 0 1 {name=l92 lab=vdd}
T {qb driver, 20 fF of predecoder input and wire} 840 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MNQB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1270 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 880 1300 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 920 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l96 lab=vss}
