* colgroup: colcore and its output latch
.include colcore.sp

.subckt colgroup bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d sae tm t0 t1 t2 t3 t4 q vdd vss
xcore bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd vss colcore
xlatch outp outn q vdd vss outlatch

* sense outputs to the latch, 10 um, estimate
coutp outp vss 1.5f
coutn outn vss 1.5f
.ends colgroup
