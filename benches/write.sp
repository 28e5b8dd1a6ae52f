* write: one cell written through its row driver, mux and write driver in the window of its own delay line, and the static write margin of a second cell through a mux

.include ../spice/ctrl.sp
.include ../spice/colcore.sp
.include ../spice/row16.sp
.options klu method=gear
vdd vdd 0 {vdd}

* stimulus: column 0 selected, precharge released at 1 ns, go at 1.5 ns, data 0 into cells holding 1
* Every control comes through the driver that makes it in the macro.
vprebb prebb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vgob gob 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
vlow low 0 0
xpreb prebb preb vdd 0 preb_driver
xgo gob go vdd 0 go_driver
xsel low low sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 coldec

* data from a flop, clocked once at 0.3 ns
vclk clk 0 pwl(0 0 0.3n 0 0.4n {vdd})
xclk clk clki clkb vdd 0 clock_buffer
xdata low clki clkb d db vdd 0 dff

* the write window of ctrl, with no read pending
xwindow go vdd vdd vdd wren rden wen vdd 0 write_window

* the selected row driver and the fifteen others that load rden and wren
xrow low low rden wren rd wr vdd 0 rowdrv
xidle1 vdd low rden wren rd1 wr1 vdd 0 rowdrv
xidle2 vdd low rden wren rd2 wr2 vdd 0 rowdrv
xidle3 vdd low rden wren rd3 wr3 vdd 0 rowdrv
xidle4 low vdd rden wren rd4 wr4 vdd 0 rowdrv
xidle5 low vdd rden wren rd5 wr5 vdd 0 rowdrv
xidle6 low vdd rden wren rd6 wr6 vdd 0 rowdrv
xidle7 low vdd rden wren rd7 wr7 vdd 0 rowdrv
xidle8 vdd vdd rden wren rd8 wr8 vdd 0 rowdrv
xidle9 vdd vdd rden wren rd9 wr9 vdd 0 rowdrv
xidle10 vdd vdd rden wren rd10 wr10 vdd 0 rowdrv
xidle11 vdd vdd rden wren rd11 wr11 vdd 0 rowdrv
xidle12 vdd vdd rden wren rd12 wr12 vdd 0 rowdrv
xidle13 vdd vdd rden wren rd13 wr13 vdd 0 rowdrv
xidle14 vdd vdd rden wren rd14 wr14 vdd 0 rowdrv
xidle15 vdd vdd rden wren rd15 wr15 vdd 0 rowdrv

* control wires, estimates as in the macro
cwren wren 0 9.6f
crden rden 0 9.6f
cwen wen 0 7.7f

* the written row on the four column groups, each writing its column 0 as the macro does
xcells bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rd wr vdd 0 row16
xcore bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d low low low low low low low outp outn vdd 0 colcore
xcore1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d low low low low low low low outp1 outn1 vdd 0 colcore
xcore2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d low low low low low low low outp2 outn2 vdd 0 colcore
xcore3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d low low low low low low low outp3 outn3 vdd 0 colcore

* the fifteen other cells of column 0, and the bitline wire of every column (estimate, as in the array)
xcol1 bl0 blb0 low low vdd 0 bitcell8t
xcol2 bl0 blb0 low low vdd 0 bitcell8t
xcol3 bl0 blb0 low low vdd 0 bitcell8t
xcol4 bl0 blb0 low low vdd 0 bitcell8t
xcol5 bl0 blb0 low low vdd 0 bitcell8t
xcol6 bl0 blb0 low low vdd 0 bitcell8t
xcol7 bl0 blb0 low low vdd 0 bitcell8t
xcol8 bl0 blb0 low low vdd 0 bitcell8t
xcol9 bl0 blb0 low low vdd 0 bitcell8t
xcol10 bl0 blb0 low low vdd 0 bitcell8t
xcol11 bl0 blb0 low low vdd 0 bitcell8t
xcol12 bl0 blb0 low low vdd 0 bitcell8t
xcol13 bl0 blb0 low low vdd 0 bitcell8t
xcol14 bl0 blb0 low low vdd 0 bitcell8t
xcol15 bl0 blb0 low low vdd 0 bitcell8t
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f

* Static margin: a second cell with RD and WR held high, written through a mux whose data line falls
* from vdd to -0.3 V over 100 ns, slowly enough to be static. The margin is the data-line level at
* which the cell flips.
vstatic line 0 pwl(0 {vdd} 10n {vdd} 110n -0.3)
vstaticb lineb 0 {vdd}
* column 0's transmission gates, sized as in colmux4, since the mux is drawn inside colcore
xsmuxn sbl0 vdd line 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmuxp sbl0 low line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmuxbn sblb0 vdd lineb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmuxbp sblb0 low lineb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscell sbl0 sblb0 vdd vdd vdd 0 bitcell8t

* every cell holds 1 before the write, the other cells of column 0 hold 0
.ic v(xcells.xc0.q)={vdd} v(xcells.xc0.qb)=0 v(xcells.xc1.q)={vdd} v(xcells.xc1.qb)=0
.ic v(xcells.xc2.q)={vdd} v(xcells.xc2.qb)=0 v(xcells.xc3.q)={vdd} v(xcells.xc3.qb)=0
.ic v(xcells.xc4.q)={vdd} v(xcells.xc4.qb)=0 v(xcells.xc5.q)={vdd} v(xcells.xc5.qb)=0
.ic v(xcells.xc6.q)={vdd} v(xcells.xc6.qb)=0 v(xcells.xc7.q)={vdd} v(xcells.xc7.qb)=0
.ic v(xcells.xc8.q)={vdd} v(xcells.xc8.qb)=0 v(xcells.xc9.q)={vdd} v(xcells.xc9.qb)=0
.ic v(xcells.xc10.q)={vdd} v(xcells.xc10.qb)=0 v(xcells.xc11.q)={vdd} v(xcells.xc11.qb)=0
.ic v(xcells.xc12.q)={vdd} v(xcells.xc12.qb)=0 v(xcells.xc13.q)={vdd} v(xcells.xc13.qb)=0
.ic v(xcells.xc14.q)={vdd} v(xcells.xc14.qb)=0 v(xcells.xc15.q)={vdd} v(xcells.xc15.qb)=0
.ic v(xcol1.q)=0 v(xcol2.q)=0 v(xcol3.q)=0 v(xcol4.q)=0 v(xcol5.q)=0 v(xcol6.q)=0 v(xcol7.q)=0 v(xcol8.q)=0
.ic v(xcol9.q)=0 v(xcol10.q)=0 v(xcol11.q)=0 v(xcol12.q)=0 v(xcol13.q)=0 v(xcol14.q)=0 v(xcol15.q)=0
.ic v(xscell.q)={vdd} v(xscell.qb)=0

.save v(wr) v(xcells.xc0.q) v(xcells.xc0.qb) v(vdd) v(xscell.q) v(xscell.qb) v(line)
.control
set num_threads=1
* ngspice caps the step at tstep unless tmax is given, and a 10 ps cap cost 11,232 timepoints for the static ramp.
tran 10p 112n 0 0.2n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran opened when v(wr)=half rise=1
meas tran closed when v(wr)=half fall=1

* The spare is given only for a cell that ends written, so a cell that crosses and falls back, or
* never flips, leaves the figure missing and the run failed.
let flipped = 8n
meas tran flipped when v(xcells.xc0.q)=v(xcells.xc0.qb) cross=1
meas tran q_end find v(xcells.xc0.q) at=7.9n
meas tran qb_end find v(xcells.xc0.qb) at=7.9n
let window_ns = (closed - opened) * 1e9
let flip_ns = (flipped - opened) * 1e9
let written = (qb_end - q_end) gt 0.8 * supply
print window_ns flip_ns written
if written
let spare_pct = 100 * (closed - flipped) / (closed - opened)
print spare_pct
else
echo the cell does not end written and no spare is given
end

* A static cell that never flips prints the ramp's floor of -300 mV.
let flip_level = -0.3
meas tran flip_time when v(xscell.q)=v(xscell.qb) cross=1
meas tran flip_level find v(line) at=flip_time
let static_margin_mv = flip_level * 1e3
print static_margin_mv
.endc
.end
