v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder, active low: ykb is low exactly when {a1,a0} = k} -300 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=a0}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=a1}
C {opin.sym} -300 -180 0 0 {name=p3 lab=y0b}
C {opin.sym} -300 -150 0 0 {name=p4 lab=y1b}
C {opin.sym} -300 -120 0 0 {name=p5 lab=y2b}
C {opin.sym} -300 -90 0 0 {name=p6 lab=y3b}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=vss}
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
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} -60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPY0A L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=a0b}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=y0b}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPY0B L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=a1b}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=y0b}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 540 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNY0A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=y0b}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=a0b}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=ny0}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vss}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNY0B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=ny0}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=a1b}
C {lab_pin.sym} 920 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=vss}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} -60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPY1A L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=a0}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=y1b}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 240 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPY1B L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l38 lab=a1b}
C {lab_pin.sym} 320 550 0 1 {name=l39 lab=y1b}
C {lab_pin.sym} 320 520 0 1 {name=l40 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 540 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNY1A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=y1b}
C {lab_pin.sym} 580 520 0 0 {name=l42 lab=a0}
C {lab_pin.sym} 620 550 0 1 {name=l43 lab=ny1}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=vss}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNY1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=ny1}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=a1b}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=vss}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPY2A L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=a0b}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=y2b}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPY2B L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 750 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 280 780 0 0 {name=l54 lab=a1}
C {lab_pin.sym} 320 810 0 1 {name=l55 lab=y2b}
C {lab_pin.sym} 320 780 0 1 {name=l56 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 540 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNY2A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 1 {name=l57 lab=y2b}
C {lab_pin.sym} 580 780 0 0 {name=l58 lab=a0b}
C {lab_pin.sym} 620 810 0 1 {name=l59 lab=ny2}
C {lab_pin.sym} 620 780 0 1 {name=l60 lab=vss}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNY2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 750 0 1 {name=l61 lab=ny2}
C {lab_pin.sym} 880 780 0 0 {name=l62 lab=a1}
C {lab_pin.sym} 920 810 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l64 lab=vss}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPY3A L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=a0}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=y3b}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 240 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MPY3B L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1010 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 280 1040 0 0 {name=l70 lab=a1}
C {lab_pin.sym} 320 1070 0 1 {name=l71 lab=y3b}
C {lab_pin.sym} 320 1040 0 1 {name=l72 lab=vdd}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MNY3A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1010 0 1 {name=l73 lab=y3b}
C {lab_pin.sym} 580 1040 0 0 {name=l74 lab=a0}
C {lab_pin.sym} 620 1070 0 1 {name=l75 lab=ny3}
C {lab_pin.sym} 620 1040 0 1 {name=l76 lab=vss}
T {NAND2 output drives 4 row NOR inputs and 50 um of wire (about 20 fF)} 840 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MNY3B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1010 0 1 {name=l77 lab=ny3}
C {lab_pin.sym} 880 1040 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 920 1070 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l80 lab=vss}
