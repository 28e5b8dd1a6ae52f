v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equalizer, on while preb is low} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=blb}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=preb}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=vdd}
T {restores 30 fF from 0 V well inside the low half cycle at ss} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBL L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=preb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {restores 30 fF from 0 V well inside the low half cycle at ss} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPBLB L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=preb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {equalizer, cancels the residue between the two precharges} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPEQ L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=blb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=preb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=bl}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
