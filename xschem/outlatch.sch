v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND SR latch on buffered copies of the StrongARM outputs, holding through reset, and the dout buffer} -300 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -330 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=outn}
C {opin.sym} -300 -270 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p5 lab=vss}
T {isolation inverter: the StrongARM sees the same small load whatever the latch holds} 1360 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPIP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 1320 30 0 1 {name=l3 lab=outp_b}
C {lab_pin.sym} 1320 0 0 1 {name=l4 lab=vdd}
T {isolation inverter: the StrongARM sees the same small load whatever the latch holds} 1360 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNIP1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 170 0 1 {name=l5 lab=outp_b}
C {lab_pin.sym} 1280 200 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 1320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l8 lab=vss}
T {second inverter: drives the NAND input} 1680 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=MPIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1640 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1600 0 0 0 {name=l10 lab=outp_b}
C {lab_pin.sym} 1640 30 0 1 {name=l11 lab=sb}
C {lab_pin.sym} 1640 0 0 1 {name=l12 lab=vdd}
T {second inverter: drives the NAND input} 1680 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 200 0 0 {name=MNIP2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1640 170 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 1600 200 0 0 {name=l14 lab=outp_b}
C {lab_pin.sym} 1640 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1640 200 0 1 {name=l16 lab=vss}
T {isolation inverter: the StrongARM sees the same small load whatever the latch holds} 1360 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MPIN1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1320 530 0 1 {name=l19 lab=outn_b}
C {lab_pin.sym} 1320 500 0 1 {name=l20 lab=vdd}
T {isolation inverter: the StrongARM sees the same small load whatever the latch holds} 1360 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MNIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 670 0 1 {name=l21 lab=outn_b}
C {lab_pin.sym} 1280 700 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1320 730 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l24 lab=vss}
T {second inverter: drives the NAND input} 1680 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 500 0 0 {name=MPIN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1640 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1600 500 0 0 {name=l26 lab=outn_b}
C {lab_pin.sym} 1640 530 0 1 {name=l27 lab=rb}
C {lab_pin.sym} 1640 500 0 1 {name=l28 lab=vdd}
T {second inverter: drives the NAND input} 1680 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 700 0 0 {name=MNIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1640 670 0 1 {name=l29 lab=rb}
C {lab_pin.sym} 1600 700 0 0 {name=l30 lab=outn_b}
C {lab_pin.sym} 1640 730 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1640 700 0 1 {name=l32 lab=vss}
T {NAND pull-up: minimum, the NAND inputs come from the inverters} 60 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPQ1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=rb}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=qi}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vdd}
T {NAND pull-up: minimum, the NAND inputs come from the inverters} 380 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPQ2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l38 lab=qbi}
C {lab_pin.sym} 340 30 0 1 {name=l39 lab=qi}
C {lab_pin.sym} 340 0 0 1 {name=l40 lab=vdd}
T {NAND pull-down: two in series at twice the width} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=qi}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=rb}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=qm}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=vss}
T {NAND pull-down: two in series at twice the width} 380 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 170 0 1 {name=l45 lab=qm}
C {lab_pin.sym} 300 200 0 0 {name=l46 lab=qbi}
C {lab_pin.sym} 340 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l48 lab=vss}
T {NAND pull-up: minimum, the NAND inputs come from the inverters} 700 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 660 30 0 1 {name=l51 lab=qbi}
C {lab_pin.sym} 660 0 0 1 {name=l52 lab=vdd}
T {NAND pull-up: minimum, the NAND inputs come from the inverters} 1020 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l54 lab=qi}
C {lab_pin.sym} 980 30 0 1 {name=l55 lab=qbi}
C {lab_pin.sym} 980 0 0 1 {name=l56 lab=vdd}
T {NAND pull-down: two in series at twice the width} 700 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 170 0 1 {name=l57 lab=qbi}
C {lab_pin.sym} 620 200 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 660 230 0 1 {name=l59 lab=bm}
C {lab_pin.sym} 660 200 0 1 {name=l60 lab=vss}
T {NAND pull-down: two in series at twice the width} 1020 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MNB2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 170 0 1 {name=l61 lab=bm}
C {lab_pin.sym} 940 200 0 0 {name=l62 lab=qi}
C {lab_pin.sym} 980 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=l64 lab=vss}
T {buffer first stage: light load on the latch node} 60 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=qi}
C {lab_pin.sym} 20 530 0 1 {name=l67 lab=qd}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=vdd}
T {buffer first stage} 60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l69 lab=qd}
C {lab_pin.sym} -20 700 0 0 {name=l70 lab=qi}
C {lab_pin.sym} 20 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l72 lab=vss}
T {dout driver: flop D pin and 20 fF within 0.2 ns at ss} 380 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 500 0 0 {name=MPD2 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 300 500 0 0 {name=l74 lab=qd}
C {lab_pin.sym} 340 530 0 1 {name=l75 lab=q}
C {lab_pin.sym} 340 500 0 1 {name=l76 lab=vdd}
T {dout driver: flop D pin and 20 fF within 0.2 ns at ss} 380 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 700 0 0 {name=MND2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 670 0 1 {name=l77 lab=q}
C {lab_pin.sym} 300 700 0 0 {name=l78 lab=qd}
C {lab_pin.sym} 340 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 340 700 0 1 {name=l80 lab=vss}
