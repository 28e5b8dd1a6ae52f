v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-inverting delay of about 250 ps at tt: two long-L inverters, each followed by a normal one} -300 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=in}
C {opin.sym} -300 -210 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=vss}
T {long L sets the delay; the wide PMOS evens rise and fall} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.36 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {long L sets the delay; the wide PMOS evens rise and fall} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.36 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {normal stage, restores the slow edge} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.18 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=x2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {normal stage, restores the slow edge} 840 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {long L sets the delay; the wide PMOS evens rise and fall} -60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP3 L=0.36 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=x3}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {long L sets the delay; the wide PMOS evens rise and fall} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MN3 L=0.36 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=x3}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vss}
T {normal stage, sharp output edge into 5 fF or the next delay line} 540 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MP4 L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=x3}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=out}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vdd}
T {normal stage, sharp output edge into 5 fF or the next delay line} 840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=out}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=x3}
C {lab_pin.sym} 920 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=vss}
