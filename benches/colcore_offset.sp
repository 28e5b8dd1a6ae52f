* colcore offset: the data-line split at which the untrimmed column group reads the other way, in a read as the macro does it

.include ../spice/ctrl.sp
.include ../build/xschem/bitcell8t.spice
.include ../build/xschem/outlatch.spice
.options klu method=gear
vdd vdd 0 {vdd}

* One trial is one read at the trim bench's timing (measure/trim.py), which follows a read at tt: preb is
* released at 1 ns and sae rises about 1.2 ns later, both through ctrl's own drivers from 100 ps edges at
* their inputs, with the sae wire across the four groups (estimate).
vpreb preb_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xpreb preb_in preb vdd 0 preb_driver
vsae sae_in 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0)
xsae sae_in sae vdd 0 sae_driver
csae sae 0 7.7f

* Column 0 selected, write driver off, code all zeros and test mode low. These lines hold still through
* a trial, so inverters from fixed levels stand in for coldec, the flops and the fuses, as in the trim deck.
vsel sel_in 0 0
vdesel desel_in 0 {vdd}
xsel0 sel_in sel0 vdd 0 ctrl_inv wn=1.5 wp=3
xselb0 desel_in selb0 vdd 0 ctrl_inv wn=1.5 wp=3
xsel1 desel_in sel1 vdd 0 ctrl_inv wn=1.5 wp=3
xselb1 sel_in selb1 vdd 0 ctrl_inv wn=1.5 wp=3
xsel2 desel_in sel2 vdd 0 ctrl_inv wn=1.5 wp=3
xselb2 sel_in selb2 vdd 0 ctrl_inv wn=1.5 wp=3
xsel3 desel_in sel3 vdd 0 ctrl_inv wn=1.5 wp=3
xselb3 sel_in selb3 vdd 0 ctrl_inv wn=1.5 wp=3
xwen desel_in wen vdd 0 wen_driver
xd desel_in d vdd 0 ctrl_inv
xt0 desel_in t0 vdd 0 ctrl_inv
xt1 desel_in t1 vdd 0 ctrl_inv
xt2 desel_in t2 vdd 0 ctrl_inv
xt3 desel_in t3 vdd 0 ctrl_inv
xt4 desel_in t4 vdd 0 ctrl_inv
xtm desel_in tm vdd 0 ctrl_inv

* Split devices, as the trim deck's: a small PMOS on each selected bitline pulls it towards its source
* from 1.1 to 1.7 ns (at the inputs of their gate inverter), then turns off, so the lines float for the
* last 0.5 ns before sae as in a read. The control block lowers one source by the split, the other stays
* at vdd. There is no ideal switch or resistor between the blocks.
vtop top 0 {vdd}
vdbl top srcbl 0
vdblb top srcblb 0
vforce force_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0)
xforce force_in forceb vdd 0 ctrl_inv
xsplitbl bl0 forceb srcbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsplitblb blb0 forceb srcblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Sixteen idle cells on the selected bitlines holding a checkerboard, RD and WR low, and the wire on every
* bitline, 64 um at 0.15 fF/um (estimate)
xc0 bl0 blb0 0 0 vdd 0 bitcell8t
xc1 bl0 blb0 0 0 vdd 0 bitcell8t
xc2 bl0 blb0 0 0 vdd 0 bitcell8t
xc3 bl0 blb0 0 0 vdd 0 bitcell8t
xc4 bl0 blb0 0 0 vdd 0 bitcell8t
xc5 bl0 blb0 0 0 vdd 0 bitcell8t
xc6 bl0 blb0 0 0 vdd 0 bitcell8t
xc7 bl0 blb0 0 0 vdd 0 bitcell8t
xc8 bl0 blb0 0 0 vdd 0 bitcell8t
xc9 bl0 blb0 0 0 vdd 0 bitcell8t
xc10 bl0 blb0 0 0 vdd 0 bitcell8t
xc11 bl0 blb0 0 0 vdd 0 bitcell8t
xc12 bl0 blb0 0 0 vdd 0 bitcell8t
xc13 bl0 blb0 0 0 vdd 0 bitcell8t
xc14 bl0 blb0 0 0 vdd 0 bitcell8t
xc15 bl0 blb0 0 0 vdd 0 bitcell8t
.ic v(xc0.q)=0 v(xc1.qb)=0 v(xc2.q)=0 v(xc3.qb)=0 v(xc4.q)=0 v(xc5.qb)=0 v(xc6.q)=0 v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc9.qb)=0 v(xc10.q)=0 v(xc11.qb)=0 v(xc12.q)=0 v(xc13.qb)=0 v(xc14.q)=0 v(xc15.qb)=0
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f

xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd 0 colcore

* The output latch on 10 um of wire as the load, and the flop D pin with 20 fF of wire on dout (estimates)
coutp outp 0 1.5f
coutn outn 0 1.5f
xlatch outp outn q vdd 0 outlatch
cq q 0 22f

.save v(outp) v(outn) v(sae) v(vdd) v(xdut.dl) v(xdut.dlb)
.control
set num_threads=1

* Bisection on the source split, nine steps over +-16 mV, which leaves a bracket of 62.5 uV. The source
* split is v(blb0) - v(bl0) at the sources, and a split above the threshold reads bl low (outn high). The
* outputs are read 5.8 ns after sae, so that a trial within microvolts of the threshold has time to resolve
* at ss.
* The amplifier decides on the data lines, and the source reaches them only in part by sae, so each trial
* also records the line split v(xdut.dl) - v(xdut.dlb) as sae passes 10% of vdd on its rise, before the
* tail conducts. A straight line through the trials' (source, line) pairs gives the line split at the
* threshold, which is offset_mv, and ratio_k, the line split per unit of source split.
let low = -0.016
let high = 0.016
let step = 0
let count = 0
let sum_source = 0
let sum_line = 0
let sum_source2 = 0
let sum_product = 0
let line_low = 0
let line_high = 0
while step < 9
  let middle = (low + high) / 2
  if middle > 0
    alter vdbl dc = middle
    alter vdblb dc = 0
  else
    alter vdbl dc = 0
    alter vdblb dc = -middle
  end
  tran 5p 8.1n
  meas tran outp_end find v(outp) at=8n
  meas tran outn_end find v(outn) at=8n
  let sae_fraction = v(sae) / v(vdd)
  let line_v = v(xdut.dl) - v(xdut.dlb)
  meas tran line_split find line_v when sae_fraction=0.1 rise=1
  let count = count + 1
  let sum_source = sum_source + middle
  let sum_line = sum_line + line_split
  let sum_source2 = sum_source2 + middle * middle
  let sum_product = sum_product + middle * line_split
  if outn_end > outp_end
    let high = middle
    let line_high = line_split
  else
    let low = middle
    let line_low = line_split
  end
  destroy all
  let step = step + 1
end
let source_offset_mv = (low + high) / 2 * 1e3
let slope = (count * sum_product - sum_source * sum_line) / (count * sum_source2 - sum_source * sum_source)
let intercept = (sum_line - slope * sum_source) / count
let ratio_k = -slope
let offset_mv = (intercept + slope * (low + high) / 2) * 1e3
let bracket_offset_mv = (line_low + line_high) / 2 * 1e3
print source_offset_mv
print ratio_k
print bracket_offset_mv
print offset_mv
.endc
.end
