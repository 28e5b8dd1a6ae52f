.subckt precharge bl blb preb vdd
XMPBL bl preb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad='W * 0.29' as='W * 0.29'
+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMPBLB blb preb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad='W * 0.29' as='W * 0.29'
+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
.ends
