* colcore: a 60 mV bitline split read through the mux and decided by the sense amplifier

.include ../spice/gates.sp
.include ../build/xschem/bitcell8t.spice
.include ../build/xschem/outlatch.spice
.options klu method=gear
vdd vdd 0 {vdd}

* Column 0 selected, precharge released at 1 ns, sae at 4 ns. Controls arrive through inverters.
vpre pre 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsae saeb 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xipre pre preb vdd 0 ctrl_inv wn=1.68 wp=3.36
xisae saeb sae vdd 0 ctrl_inv wn=0.84 wp=1.68
xisel low sel0 vdd 0 ctrl_inv
xiselb vdd selb0 vdd 0 ctrl_inv
vlow low 0 0

* The split comes from bitline sources through 5 kohm, which the precharge overrides until 1 ns.
vblb srcb 0 {vdd}
vsplit srcb src 0.06
rbl src bl0 5k
rblb srcb blb0 5k

* Sixteen idle cells and the wire on the selected bitlines, the wire alone on the others
xc0 bl0 blb0 low low vdd 0 bitcell8t
xc1 bl0 blb0 low low vdd 0 bitcell8t
xc2 bl0 blb0 low low vdd 0 bitcell8t
xc3 bl0 blb0 low low vdd 0 bitcell8t
xc4 bl0 blb0 low low vdd 0 bitcell8t
xc5 bl0 blb0 low low vdd 0 bitcell8t
xc6 bl0 blb0 low low vdd 0 bitcell8t
xc7 bl0 blb0 low low vdd 0 bitcell8t
xc8 bl0 blb0 low low vdd 0 bitcell8t
xc9 bl0 blb0 low low vdd 0 bitcell8t
xc10 bl0 blb0 low low vdd 0 bitcell8t
xc11 bl0 blb0 low low vdd 0 bitcell8t
xc12 bl0 blb0 low low vdd 0 bitcell8t
xc13 bl0 blb0 low low vdd 0 bitcell8t
xc14 bl0 blb0 low low vdd 0 bitcell8t
xc15 bl0 blb0 low low vdd 0 bitcell8t
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f

* Untrimmed (every trim bit low), write driver off, and the output latch as the load
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 low low low selb0 vdd vdd vdd
+ preb low low sae low low low low low low outp outn vdd 0 colcore
coutp outp 0 1.5f
coutn outn 0 1.5f
xlatch outp outn q vdd 0 outlatch

.save v(sae) v(outp) v(outn) v(vdd) v(bl0) v(blb0)
.control
set num_threads=1
tran 5p 10n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran split find v(blb0) at=3.95n
meas tran split_bl find v(bl0) at=3.95n
meas tran fire when v(sae)=half rise=1
meas tran fall when v(outp)=half fall=1
meas tran outp_end find v(outp) at=9.9n
meas tran outn_end find v(outn) at=9.9n
let split_mv = (split - split_bl) * 1e3
let decide_ps = (fall - fire) * 1e12
let correct = outn_end gt outp_end + half
print split_mv decide_ps correct
.endc
.end
