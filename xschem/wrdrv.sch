v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver: while wen is high dl = d and dlb = not d, driven rail to rail; both float while wen is low} -300 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=wen}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=dl}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=dlb}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=vss}
T {data buffer, small load on d} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=db}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {data buffer, small load on d} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=db}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {data buffer, drives two tri-state gates} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPI2 L=0.18 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=db}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=dt}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {data buffer, drives two tri-state gates} 840 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNI2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=dt}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=db}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {enable buffer, small load on the global wen} -60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPE1 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=wen}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=wenb}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {enable buffer, small load on the global wen} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=wenb}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=wen}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vss}
T {enable buffer, drives the two pull-down enables} 540 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPE2 L=0.18 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=wenb}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=went}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vdd}
T {enable buffer, drives the two pull-down enables} 840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNE2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=went}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=wenb}
C {lab_pin.sym} 920 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=vss}
T {pull-up stack, holds the high line against the cell} -60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPDLD L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=db}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=pdl}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {pull-up enable, next to the output} 240 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPDLE L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 1 {name=l37 lab=pdl}
C {lab_pin.sym} 280 520 0 0 {name=l38 lab=wenb}
C {lab_pin.sym} 320 550 0 1 {name=l39 lab=dl}
C {lab_pin.sym} 320 520 0 1 {name=l40 lab=vdd}
T {pull-down enable: 4 um in series with 4 um writes against the strong pull-up} 540 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNDLE L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=dl}
C {lab_pin.sym} 580 520 0 0 {name=l42 lab=went}
C {lab_pin.sym} 620 550 0 1 {name=l43 lab=ndl}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=vss}
T {pull-down data device, 4 um in series with the enable} 840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNDLD L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=ndl}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=db}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=vss}
T {pull-up stack, holds the high line against the cell} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPDLBD L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=dt}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=pdlb}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
T {pull-up enable, next to the output} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPDLBE L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 750 0 1 {name=l53 lab=pdlb}
C {lab_pin.sym} 280 780 0 0 {name=l54 lab=wenb}
C {lab_pin.sym} 320 810 0 1 {name=l55 lab=dlb}
C {lab_pin.sym} 320 780 0 1 {name=l56 lab=vdd}
T {pull-down enable: 4 um in series with 4 um writes against the strong pull-up} 540 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNDLBE L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 1 {name=l57 lab=dlb}
C {lab_pin.sym} 580 780 0 0 {name=l58 lab=went}
C {lab_pin.sym} 620 810 0 1 {name=l59 lab=ndlb}
C {lab_pin.sym} 620 780 0 1 {name=l60 lab=vss}
T {pull-down data device, 4 um in series with the enable} 840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNDLBD L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 750 0 1 {name=l61 lab=ndlb}
C {lab_pin.sym} 880 780 0 0 {name=l62 lab=dt}
C {lab_pin.sym} 920 810 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l64 lab=vss}
