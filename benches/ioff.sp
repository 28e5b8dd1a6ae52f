* ioff: off current per um of width of the cell devices, Vgs = 0 and |Vds| = vdd

vdd vdd 0 {vdd}

* nfet at the pull-down and write-pass length, and at the read-pass length
xn15 dn15 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xn25 dn25 0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
vn15 vdd dn15 0
vn25 vdd dn25 0

* pfet at the minimum length and at longer pull-up lengths
xp15 dp15 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp18 dp18 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp20 dp20 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp25 dp25 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp35 dp35 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xp50 dp50 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
vp15 dp15 0 0
vp18 dp18 0 0
vp20 dp20 0 0
vp25 dp25 0 0
vp35 dp35 0 0
vp50 dp50 0 0

.control
op
let ioff_n15_na_um = i(vn15) * 1e9
let ioff_n25_na_um = i(vn25) * 1e9
let ioff_p15_na_um = i(vp15) * 1e9
let ioff_p18_na_um = i(vp18) * 1e9
let ioff_p20_na_um = i(vp20) * 1e9
let ioff_p25_na_um = i(vp25) * 1e9
let ioff_p35_na_um = i(vp35) * 1e9
let ioff_p50_na_um = i(vp50) * 1e9
print ioff_n15_na_um ioff_n25_na_um
print ioff_p15_na_um ioff_p18_na_um ioff_p20_na_um ioff_p25_na_um ioff_p35_na_um ioff_p50_na_um
.endc

.end
