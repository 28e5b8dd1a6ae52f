v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row driver: the row is selected when pa and pb are both low; rd = sel and rden, wr = sel and wren} -300 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=pa}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=pb}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=rden}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=wren}
C {opin.sym} -300 -120 0 0 {name=p5 lab=rd}
C {opin.sym} -300 -90 0 0 {name=p6 lab=wr}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=vss}
T {NOR2, series pull-up three times the pull-down width, drives two NAND inputs} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSA L=0.18 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pa}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nsp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {NOR2, series pull-up three times the pull-down width, drives two NAND inputs} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPSB L=0.18 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=nsp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=sel}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {NOR2, series pull-up three times the pull-down width, drives two NAND inputs} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNSA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sel}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pa}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {NOR2, series pull-up three times the pull-down width, drives two NAND inputs} 840 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=sel}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {gating NAND, sel side sized for the driver gate} -60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPRS L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=rdb}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {gating NAND, enable side kept small because the global enable sees 16 rows} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPRE L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=rden}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=rdb}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vdd}
T {gating NAND, sel side} 540 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNRS L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=rdb}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=nr}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vss}
T {gating NAND, enable side: pulls the driver gate down to open the row} 840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNRE L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=nr}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=rden}
C {lab_pin.sym} 920 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l32 lab=vss}
T {rd driver, 40 fF of pass gates and wire, edges under 150 ps at tt} -60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPDR L=0.18 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=rdb}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=rd}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {rd driver, 40 fF of pass gates and wire, edges under 150 ps at tt} 240 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNDR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 1 {name=l37 lab=rd}
C {lab_pin.sym} 280 520 0 0 {name=l38 lab=rdb}
C {lab_pin.sym} 320 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l40 lab=vss}
T {gating NAND, sel side sized for the driver gate} 540 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPWS L=0.18 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l42 lab=sel}
C {lab_pin.sym} 620 550 0 1 {name=l43 lab=wrb}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=vdd}
T {gating NAND, enable side kept small because the global enable sees 16 rows} 840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPWE L=0.18 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=wren}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=wrb}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=vdd}
T {gating NAND, sel side} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNWS L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=wrb}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=nw}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {gating NAND, enable side: pulls the driver gate down to open the row} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNWE L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 750 0 1 {name=l53 lab=nw}
C {lab_pin.sym} 280 780 0 0 {name=l54 lab=wren}
C {lab_pin.sym} 320 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l56 lab=vss}
T {wr driver, 75 fF of pass gates and wire, edges under 150 ps at tt} 540 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPDW L=0.18 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l58 lab=wrb}
C {lab_pin.sym} 620 810 0 1 {name=l59 lab=wr}
C {lab_pin.sym} 620 780 0 1 {name=l60 lab=vdd}
T {wr driver, 75 fF of pass gates and wire, edges under 150 ps at tt} 840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNDW L=0.15 W=3.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 750 0 1 {name=l61 lab=wr}
C {lab_pin.sym} 880 780 0 0 {name=l62 lab=wrb}
C {lab_pin.sym} 920 810 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l64 lab=vss}
