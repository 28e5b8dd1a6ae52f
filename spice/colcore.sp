* colcore: precharge, mux, write driver and sense amplifier of one column group
.subckt colcore bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd vss
xpre0 bl0 blb0 preb vdd precharge
xpre1 bl1 blb1 preb vdd precharge
xpre2 bl2 blb2 preb vdd precharge
xpre3 bl3 blb3 preb vdd precharge
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dl dlb vdd vss colmux4
xwrite d wen dl dlb vdd vss wrdrv
xsense dl dlb sae tm t0 t1 t2 t3 t4 outp outn vdd vss sense_amp

* data lines from the mux to the sense amplifier, 20 um, estimate
cdl dl vss 3f
cdlb dlb vss 3f
.ends colcore
