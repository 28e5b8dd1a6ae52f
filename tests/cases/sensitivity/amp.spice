.subckt amp inp inn tail outp outn dp dn vdd vss
XMINP0 dp inp tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 ad='W * 0.29' as='W * 0.29'
+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMINP1 dp inp tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 ad='W * 0.29' as='W * 0.29'
+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMINN0 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 ad='W * 0.29' as='W * 0.29'
+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMLATP outn outp dp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W * 0.29' as='W * 0.29'
+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMPLATP outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W * 0.29' as='W * 0.29'
+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
.ends
