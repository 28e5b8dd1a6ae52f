v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8T cell: each access device of a 6T cell has a weak read pass (gate rd) and a strong write pass (gate wr) in parallel} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=blb}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=rd}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=wr}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=vss}
T {pull-up 2.25/0.2 from the sweep: its load on both storage nodes gives Qcrit 2.5x the 6T at ss, L 0.2 holds the cell near 2 nA of leakage at ff 125 C} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPU1 L=0.2 W=2.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPU2 L=0.2 W=2.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=q}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=qb}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {pull-down: 1.65 times both pass devices together, for half-select SNM} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1 L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MPD2 L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=q}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {read pass: long and narrow, so read SNM stays high with RD alone} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRD1 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=bl}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=rd}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=q}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MRD2 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=rd}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vss}
T {write pass: with the read pass it overpowers the strong pull-up when RD and WR are both high} 0 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MWR1 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=bl}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=wr}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=q}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MWR2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l29 lab=blb}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=wr}
C {lab_pin.sym} 320 430 0 1 {name=l31 lab=qb}
C {lab_pin.sym} 320 400 0 1 {name=l32 lab=vss}
