* Trim bench case: the same comparator behind a divider that gives the lines half of the source split
vsup vdd 0 1.8
vdrv vdrv 0 1.8
vsaedrv vsaedrv 0 1.8
vdesel desel 0 1.8
vt0 t0 0 1.8
vt1 t1 0 1.8
vt2 t2 0 1.8
vt3 t3 0 1.8
vt4 t4 0 1.8
vtm tm 0 0
vpreb preb 0 pwl(0 1.8 1n 1.8 1.1n 0)
vforce force 0 pwl(0 0 1n 0 1.1n 0 1.6n 0 1.7n 0)
vsplitp splitp 0 1.8
vsplitn splitn 0 1.8

* sae is the inverse of its driver's input, as ctrl's sae driver gives it
vsae sae_in 0 pwl(0 1.8 2.1n 1.8 2.2n 0)
bsae sae 0 v = 1.8 - v(sae_in)

xcore splitp splitn outp outn vdd core
bq q 0 v = v(outp)

.subckt core splitp splitn outp outn vdd
rdl splitp dl 1k
rdlv dl vdd 1k
rdlb splitn dlb 1k
rdlbv dlb vdd 1k
boutp outp 0 v = 0.9 + 0.9 * tanh(1e7 * (v(dl) - v(dlb) - 3.1234m))
boutn outn 0 v = v(vdd) - v(outp)
.ends

.save v(outp) v(outn) v(q) v(sae) v(xcore.dl) v(xcore.dlb)
.end
