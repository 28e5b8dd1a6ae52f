* PARVIS read split at sae: the slowest read of a mismatched cell through one column group
.include ../spice/ctrl.sp
.include ../spice/rowdec.sp
.include ../spice/row16.sp
.include ../spice/colgroup.sp
.options klu method=gear

* The real control block, row decoder and four column groups read row 0, column 0. Column 0 holds its
* 16 cells; the other columns hold only the row-0 cell and the bitline wire. Row 0 holds 0 in column 0,
* so bl0 falls, and every other cell on the column holds 1 and leaks onto blb0 against the split.
vdd vdd 0 {vdd}
vkit vkit 0 {vdd}

* clock and inputs from PWL sources through kit buffers, 100 ps edges. Nothing moves before the first
* clock edge, so it comes at 0.5 ns, right after the operating point.
vclk clk_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0)
xbclk clk_src 0 0 vkit vkit clk sky130_fd_sc_hd__buf_2
vcsb csb_src 0 0
xbcsb csb_src 0 0 vkit vkit csb sky130_fd_sc_hd__buf_2
vweb web_src 0 {vdd}
xbweb web_src 0 0 vkit vkit web sky130_fd_sc_hd__buf_2
vtm tm_src 0 0
xbtm tm_src 0 0 vkit vkit tm sky130_fd_sc_hd__buf_2
vtrim trim_src 0 0
xbtrim trim_src 0 0 vkit vkit trim sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 0
xbaddr0 addr0_src 0 0 vkit vkit addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 0
xbaddr1 addr1_src 0 0 vkit vkit addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 0
xbaddr2 addr2_src 0 0 vkit vkit addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 0
xbaddr3 addr3_src 0 0 vkit vkit addr3 sky130_fd_sc_hd__buf_2
vaddr4 addr4_src 0 0
xbaddr4 addr4_src 0 0 vkit vkit addr4 sky130_fd_sc_hd__buf_2
vaddr5 addr5_src 0 0
xbaddr5 addr5_src 0 0 vkit vkit addr5 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 0
xbdin0 din0_src 0 0 vkit vkit din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 0
xbdin1 din1_src 0 0 vkit vkit din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 0
xbdin2 din2_src 0 0 vkit vkit din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 0
xbdin3 din3_src 0 0 vkit vkit din3 sky130_fd_sc_hd__buf_2

xctrl clk csb web tm addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ d0 d1 d2 d3 preb rden wren wen sae tmr vdd 0 ctrl
xrows ra2 ra3 ra4 ra5 rden wren
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 vdd 0 rowdec
xg0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d0 sae tmr trim trim trim trim trim dout0 vdd 0 colgroup
cdout0 dout0 0 20f
xg1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d1 sae tmr trim trim trim trim trim dout1 vdd 0 colgroup
cdout1 dout1 0 20f
xg2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d2 sae tmr trim trim trim trim trim dout2 vdd 0 colgroup
cdout2 dout2 0 20f
xg3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d3 sae tmr trim trim trim trim trim dout3 vdd 0 colgroup
cdout3 dout3 0 20f

* row 0 in full, and the rest of column 0
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rd0 wr0 vdd 0 row16
xcell1 bl0 blb0 rd1 wr1 vdd 0 bitcell8t
xcell2 bl0 blb0 rd2 wr2 vdd 0 bitcell8t
xcell3 bl0 blb0 rd3 wr3 vdd 0 bitcell8t
xcell4 bl0 blb0 rd4 wr4 vdd 0 bitcell8t
xcell5 bl0 blb0 rd5 wr5 vdd 0 bitcell8t
xcell6 bl0 blb0 rd6 wr6 vdd 0 bitcell8t
xcell7 bl0 blb0 rd7 wr7 vdd 0 bitcell8t
xcell8 bl0 blb0 rd8 wr8 vdd 0 bitcell8t
xcell9 bl0 blb0 rd9 wr9 vdd 0 bitcell8t
xcell10 bl0 blb0 rd10 wr10 vdd 0 bitcell8t
xcell11 bl0 blb0 rd11 wr11 vdd 0 bitcell8t
xcell12 bl0 blb0 rd12 wr12 vdd 0 bitcell8t
xcell13 bl0 blb0 rd13 wr13 vdd 0 bitcell8t
xcell14 bl0 blb0 rd14 wr14 vdd 0 bitcell8t
xcell15 bl0 blb0 rd15 wr15 vdd 0 bitcell8t

* rows 1 to 15: the other 15 cells' gates and the wordline wire, estimate
crd1 rd1 0 37f
cwr1 wr1 0 53f
crd2 rd2 0 37f
cwr2 wr2 0 53f
crd3 rd3 0 37f
cwr3 wr3 0 53f
crd4 rd4 0 37f
cwr4 wr4 0 53f
crd5 rd5 0 37f
cwr5 wr5 0 53f
crd6 rd6 0 37f
cwr6 wr6 0 53f
crd7 rd7 0 37f
cwr7 wr7 0 53f
crd8 rd8 0 37f
cwr8 wr8 0 53f
crd9 rd9 0 37f
cwr9 wr9 0 53f
crd10 rd10 0 37f
cwr10 wr10 0 53f
crd11 rd11 0 37f
cwr11 wr11 0 53f
crd12 rd12 0 37f
cwr12 wr12 0 53f
crd13 rd13 0 37f
cwr13 wr13 0 53f
crd14 rd14 0 37f
cwr14 wr14 0 53f
crd15 rd15 0 37f
cwr15 wr15 0 53f

* bitline wires, 64 um, and control lines across the groups, 51 um, estimates
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f
cbl4 bl4 0 9.6f
cblb4 blb4 0 9.6f
cbl5 bl5 0 9.6f
cblb5 blb5 0 9.6f
cbl6 bl6 0 9.6f
cblb6 blb6 0 9.6f
cbl7 bl7 0 9.6f
cblb7 blb7 0 9.6f
cbl8 bl8 0 9.6f
cblb8 blb8 0 9.6f
cbl9 bl9 0 9.6f
cblb9 blb9 0 9.6f
cbl10 bl10 0 9.6f
cblb10 blb10 0 9.6f
cbl11 bl11 0 9.6f
cblb11 blb11 0 9.6f
cbl12 bl12 0 9.6f
cblb12 blb12 0 9.6f
cbl13 bl13 0 9.6f
cblb13 blb13 0 9.6f
cbl14 bl14 0 9.6f
cblb14 blb14 0 9.6f
cbl15 bl15 0 9.6f
cblb15 blb15 0 9.6f
cpreb preb 0 7.7f
cwen wen 0 7.7f
csae sae 0 7.7f
ctmr tmr 0 7.7f

.ic v(xrow0.xc0.q)=0 v(xrow0.xc0.qb)={vdd}
.ic v(xrow0.xc1.q)={vdd} v(xrow0.xc1.qb)=0
.ic v(xrow0.xc2.q)={vdd} v(xrow0.xc2.qb)=0
.ic v(xrow0.xc3.q)={vdd} v(xrow0.xc3.qb)=0
.ic v(xrow0.xc4.q)={vdd} v(xrow0.xc4.qb)=0
.ic v(xrow0.xc5.q)={vdd} v(xrow0.xc5.qb)=0
.ic v(xrow0.xc6.q)={vdd} v(xrow0.xc6.qb)=0
.ic v(xrow0.xc7.q)={vdd} v(xrow0.xc7.qb)=0
.ic v(xrow0.xc8.q)={vdd} v(xrow0.xc8.qb)=0
.ic v(xrow0.xc9.q)={vdd} v(xrow0.xc9.qb)=0
.ic v(xrow0.xc10.q)={vdd} v(xrow0.xc10.qb)=0
.ic v(xrow0.xc11.q)={vdd} v(xrow0.xc11.qb)=0
.ic v(xrow0.xc12.q)={vdd} v(xrow0.xc12.qb)=0
.ic v(xrow0.xc13.q)={vdd} v(xrow0.xc13.qb)=0
.ic v(xrow0.xc14.q)={vdd} v(xrow0.xc14.qb)=0
.ic v(xrow0.xc15.q)={vdd} v(xrow0.xc15.qb)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.save v(sae) v(bl0) v(blb0) v(dout0) v(clk)
* Without a largest step ngspice holds every step to tstep. At 15 ps sae moves by 0.35% and the split by
* under 5 mV against 10 ps steps. bl0 falls about 2.5 mV a ps as sae rises, so the split follows sae closely.
.control
set num_threads=1
tran 10p 6.5n 0 15p
rusage all
meas tran vdd_level find v(clk) at=5.5n
let half = vdd_level / 2
meas tran t_clk when v(clk)=half rise=1
meas tran t_sae when v(sae)=half rise=1
meas tran bl_at_sae find v(bl0) when v(sae)=half rise=1
meas tran blb_at_sae find v(blb0) when v(sae)=half rise=1
meas tran dout_end find v(dout0) at=6.4n
let split_mv = (blb_at_sae - bl_at_sae) * 1000
let sae_delay_ns = (t_sae - t_clk) * 1e9
let read_wrong = dout_end gt half
print split_mv sae_delay_ns read_wrong
.endc
.end
