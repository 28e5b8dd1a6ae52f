v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T reference cell, sized 4:2:1 (pull-down, access, pull-up), used only for the critical-charge comparison} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=blb}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=wl}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vss}
T {pull-up: the 1 of the 4:2:1 reference} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=q}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=qb}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {pull-down: the 4 of the 4:2:1 reference} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MPD2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=q}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {access: the 2 of the 4:2:1 reference} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MAX1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=bl}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=wl}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=q}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MAX2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vss}
