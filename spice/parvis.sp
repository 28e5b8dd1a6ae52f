* parvis: 256-bit 8T SRAM macro, 64 words of 4 bits
.include array16x16.sp
.include rowdec.sp
.include colgroup.sp
.include ctrl.sp

.subckt parvis clk csb web tm addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 vdd vss
xctrl clk csb web tm addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ d0 d1 d2 d3 preb rden wren wen sae tmr vdd vss ctrl
xrows ra2 ra3 ra4 ra5 rden wren
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 vdd vss rowdec
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 vdd vss array16x16
xgroup0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d0 sae tmr trim0 trim1 trim2 trim3 trim4 dout0 vdd vss colgroup
xgroup1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d1 sae tmr trim5 trim6 trim7 trim8 trim9 dout1 vdd vss colgroup
xgroup2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d2 sae tmr trim10 trim11 trim12 trim13 trim14 dout2 vdd vss colgroup
xgroup3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d3 sae tmr trim15 trim16 trim17 trim18 trim19 dout3 vdd vss colgroup

* control lines across the four groups, 51 um, estimate
cpreb preb vss 7.7f
cwen wen vss 7.7f
csae sae vss 7.7f
ctmr tmr vss 7.7f
csel0 sel0 vss 7.7f
csel1 sel1 vss 7.7f
csel2 sel2 vss 7.7f
csel3 sel3 vss 7.7f
cselb0 selb0 vss 7.7f
cselb1 selb1 vss 7.7f
cselb2 selb2 vss 7.7f
cselb3 selb3 vss 7.7f
.ends parvis
