* Static gates for the control glue. PMOS at L 0.18 to keep leakage at ff and 125 C low.
.subckt ctrl_inv a y vdd vss wn=0.42 wp=0.84
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_inv

.subckt ctrl_nand2 a b y vdd vss wn=0.84 wp=0.84
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nand2

.subckt ctrl_nand3 a b c y vdd vss wn=1.26 wp=0.84
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nand3

.subckt ctrl_nor2 a b y vdd vss wn=0.42 wp=1.68
xmpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nor2
