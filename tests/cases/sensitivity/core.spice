.subckt core bl0 bl1 blb0 blb1 preb vdd vss
xpre0 bl0 blb0 preb vdd precharge
xpre1 bl1 blb1 preb vdd precharge
.ends core
