* PARVIS rw: power-up with no initial conditions, a short pattern in both polarities
* Written by python3 -m measure.stimulus (rw); edit the generator, not this file.
.include ../spice/parvis.sp
* Default tolerances: looser ones made eight delay-line stages at ss twice too fast.
* Device bypass saves a fifth of the run time and leaves that delay unchanged.
* vntol and abstol only end the Newton loop sooner near 0 V and on off devices. They cut the
* iterations by 5% and move no control delay or access time by more than 0.5% at tt.
.options klu method=gear bypass=1 vntol=1e-4 abstol=1e-10

* macro and kit cells on their own supplies
vdd vdd 0 pwl(0 0 5n {vdd})
vkit vkit 0 {vdd}
xdut clk csb web tm addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 vdd 0 parvis

* each dout into a kit flop D pin and 20 fF of wire
xload0 clk dout0 0 0 vkit vkit sampled0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 0 20f
xload1 clk dout1 0 0 vkit vkit sampled1 sky130_fd_sc_hd__dfxtp_1
cload1 dout1 0 20f
xload2 clk dout2 0 0 vkit vkit sampled2 sky130_fd_sc_hd__dfxtp_1
cload2 dout2 0 20f
xload3 clk dout3 0 0 vkit vkit sampled3 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 0 20f
* inputs, each from a PWL source through a kit buffer
vclk clk_src 0 pwl(0.0000n {0*vdd} 10.0000n {0*vdd} 10.1000n {1*vdd} 20.0000n {1*vdd} 20.1000n {0*vdd} 30.0000n {0*vdd} 30.1000n {1*vdd} 40.0000n {1*vdd} 40.1000n {0*vdd} 50.0000n {0*vdd} 50.1000n {1*vdd} 60.0000n {1*vdd} 60.1000n {0*vdd} 70.0000n {0*vdd} 70.1000n {1*vdd} 80.0000n {1*vdd} 80.1000n {0*vdd} 90.0000n {0*vdd} 90.1000n {1*vdd} 100.0000n {1*vdd} 100.1000n {0*vdd} 110.0000n {0*vdd} 110.1000n {1*vdd} 120.0000n {1*vdd} 120.1000n {0*vdd} 130.0000n {0*vdd} 130.1000n {1*vdd} 140.0000n {1*vdd} 140.1000n {0*vdd} 150.0000n {0*vdd} 150.1000n {1*vdd} 160.0000n {1*vdd} 160.1000n {0*vdd} 170.0000n {0*vdd} 170.1000n {1*vdd} 180.0000n {1*vdd} 180.1000n {0*vdd} 190.0000n {0*vdd} 190.1000n {1*vdd} 200.0000n {1*vdd} 200.1000n {0*vdd} 210.0000n {0*vdd} 210.1000n {1*vdd} 220.0000n {1*vdd} 220.1000n {0*vdd} 230.0000n {0*vdd} 230.1000n {1*vdd} 240.0000n {1*vdd} 240.1000n {0*vdd} 250.0000n {0*vdd} 250.1000n {1*vdd} 260.0000n {1*vdd} 260.1000n {0*vdd} 270.0000n {0*vdd} 270.1000n {1*vdd} 280.0000n {1*vdd} 280.1000n {0*vdd} 290.0000n {0*vdd} 290.1000n {1*vdd} 300.0000n {1*vdd} 300.1000n {0*vdd})
xbclk clk_src 0 0 vkit vkit clk sky130_fd_sc_hd__buf_2
vcsb csb_src 0 pwl(0.0000n {1*vdd} 20.0000n {1*vdd} 20.1000n {0*vdd})
xbcsb csb_src 0 0 vkit vkit csb sky130_fd_sc_hd__buf_2
vweb web_src 0 pwl(0.0000n {1*vdd} 20.0000n {1*vdd} 20.1000n {0*vdd} 80.0000n {0*vdd} 80.1000n {1*vdd} 100.0000n {1*vdd} 100.1000n {0*vdd} 120.0000n {0*vdd} 120.1000n {1*vdd} 160.0000n {1*vdd} 160.1000n {0*vdd} 220.0000n {0*vdd} 220.1000n {1*vdd})
xbweb web_src 0 0 vkit vkit web sky130_fd_sc_hd__buf_2
vtm tm_src 0 pwl(0.0000n {0*vdd} 280.0000n {0*vdd} 280.1000n {1*vdd})
xbtm tm_src 0 0 vkit vkit tm sky130_fd_sc_hd__buf_2
vaddr0 addr0_src 0 pwl(0.0000n {0*vdd} 20.0000n {0*vdd} 20.1000n {1*vdd} 40.0000n {1*vdd} 40.1000n {0*vdd} 60.0000n {0*vdd} 60.1000n {1*vdd} 120.0000n {1*vdd} 120.1000n {0*vdd} 140.0000n {0*vdd} 140.1000n {1*vdd} 180.0000n {1*vdd} 180.1000n {0*vdd} 200.0000n {0*vdd} 200.1000n {1*vdd} 240.0000n {1*vdd} 240.1000n {0*vdd} 260.0000n {0*vdd} 260.1000n {1*vdd})
xbaddr0 addr0_src 0 0 vkit vkit addr0 sky130_fd_sc_hd__buf_2
vaddr1 addr1_src 0 pwl(0.0000n {0*vdd} 40.0000n {0*vdd} 40.1000n {1*vdd} 80.0000n {1*vdd} 80.1000n {0*vdd} 100.0000n {0*vdd} 100.1000n {1*vdd} 160.0000n {1*vdd} 160.1000n {0*vdd} 180.0000n {0*vdd} 180.1000n {1*vdd} 220.0000n {1*vdd} 220.1000n {0*vdd} 240.0000n {0*vdd} 240.1000n {1*vdd} 280.0000n {1*vdd} 280.1000n {0*vdd})
xbaddr1 addr1_src 0 0 vkit vkit addr1 sky130_fd_sc_hd__buf_2
vaddr2 addr2_src 0 pwl(0.0000n {0*vdd} 20.0000n {0*vdd} 20.1000n {1*vdd} 60.0000n {1*vdd} 60.1000n {0*vdd} 80.0000n {0*vdd} 80.1000n {1*vdd} 100.0000n {1*vdd} 100.1000n {0*vdd} 120.0000n {0*vdd} 120.1000n {1*vdd} 140.0000n {1*vdd} 140.1000n {0*vdd} 160.0000n {0*vdd} 160.1000n {1*vdd} 200.0000n {1*vdd} 200.1000n {0*vdd} 220.0000n {0*vdd} 220.1000n {1*vdd} 260.0000n {1*vdd} 260.1000n {0*vdd} 280.0000n {0*vdd} 280.1000n {1*vdd})
xbaddr2 addr2_src 0 0 vkit vkit addr2 sky130_fd_sc_hd__buf_2
vaddr3 addr3_src 0 pwl(0.0000n {0*vdd} 60.0000n {0*vdd} 60.1000n {1*vdd} 80.0000n {1*vdd} 80.1000n {0*vdd} 100.0000n {0*vdd} 100.1000n {1*vdd} 120.0000n {1*vdd} 120.1000n {0*vdd} 140.0000n {0*vdd} 140.1000n {1*vdd} 160.0000n {1*vdd} 160.1000n {0*vdd} 200.0000n {0*vdd} 200.1000n {1*vdd} 220.0000n {1*vdd} 220.1000n {0*vdd} 260.0000n {0*vdd} 260.1000n {1*vdd} 280.0000n {1*vdd} 280.1000n {0*vdd})
xbaddr3 addr3_src 0 0 vkit vkit addr3 sky130_fd_sc_hd__buf_2
vaddr4 addr4_src 0 pwl(0.0000n {0*vdd} 20.0000n {0*vdd} 20.1000n {1*vdd} 60.0000n {1*vdd} 60.1000n {0*vdd} 80.0000n {0*vdd} 80.1000n {1*vdd} 100.0000n {1*vdd} 100.1000n {0*vdd} 120.0000n {0*vdd} 120.1000n {1*vdd} 140.0000n {1*vdd} 140.1000n {0*vdd} 160.0000n {0*vdd} 160.1000n {1*vdd} 200.0000n {1*vdd} 200.1000n {0*vdd} 220.0000n {0*vdd} 220.1000n {1*vdd} 260.0000n {1*vdd} 260.1000n {0*vdd} 280.0000n {0*vdd} 280.1000n {1*vdd})
xbaddr4 addr4_src 0 0 vkit vkit addr4 sky130_fd_sc_hd__buf_2
vaddr5 addr5_src 0 pwl(0.0000n {0*vdd} 60.0000n {0*vdd} 60.1000n {1*vdd} 80.0000n {1*vdd} 80.1000n {0*vdd} 100.0000n {0*vdd} 100.1000n {1*vdd} 120.0000n {1*vdd} 120.1000n {0*vdd} 140.0000n {0*vdd} 140.1000n {1*vdd} 160.0000n {1*vdd} 160.1000n {0*vdd} 200.0000n {0*vdd} 200.1000n {1*vdd} 220.0000n {1*vdd} 220.1000n {0*vdd} 260.0000n {0*vdd} 260.1000n {1*vdd} 280.0000n {1*vdd} 280.1000n {0*vdd})
xbaddr5 addr5_src 0 0 vkit vkit addr5 sky130_fd_sc_hd__buf_2
vdin0 din0_src 0 pwl(0.0000n {0*vdd} 40.0000n {0*vdd} 40.1000n {1*vdd} 80.0000n {1*vdd} 80.1000n {0*vdd} 120.0000n {0*vdd} 120.1000n {1*vdd} 140.0000n {1*vdd} 140.1000n {0*vdd} 160.0000n {0*vdd} 160.1000n {1*vdd} 180.0000n {1*vdd} 180.1000n {0*vdd} 200.0000n {0*vdd} 200.1000n {1*vdd} 240.0000n {1*vdd} 240.1000n {0*vdd} 260.0000n {0*vdd} 260.1000n {1*vdd} 280.0000n {1*vdd} 280.1000n {0*vdd})
xbdin0 din0_src 0 0 vkit vkit din0 sky130_fd_sc_hd__buf_2
vdin1 din1_src 0 pwl(0.0000n {0*vdd} 20.0000n {0*vdd} 20.1000n {1*vdd} 40.0000n {1*vdd} 40.1000n {0*vdd} 80.0000n {0*vdd} 80.1000n {1*vdd} 120.0000n {1*vdd} 120.1000n {0*vdd} 140.0000n {0*vdd} 140.1000n {1*vdd} 160.0000n {1*vdd} 160.1000n {0*vdd} 180.0000n {0*vdd} 180.1000n {1*vdd} 200.0000n {1*vdd} 200.1000n {0*vdd} 240.0000n {0*vdd} 240.1000n {1*vdd} 260.0000n {1*vdd} 260.1000n {0*vdd})
xbdin1 din1_src 0 0 vkit vkit din1 sky130_fd_sc_hd__buf_2
vdin2 din2_src 0 pwl(0.0000n {0*vdd} 20.0000n {0*vdd} 20.1000n {1*vdd} 40.0000n {1*vdd} 40.1000n {0*vdd} 80.0000n {0*vdd} 80.1000n {1*vdd} 120.0000n {1*vdd} 120.1000n {0*vdd} 140.0000n {0*vdd} 140.1000n {1*vdd} 160.0000n {1*vdd} 160.1000n {0*vdd} 180.0000n {0*vdd} 180.1000n {1*vdd} 200.0000n {1*vdd} 200.1000n {0*vdd} 240.0000n {0*vdd} 240.1000n {1*vdd} 260.0000n {1*vdd} 260.1000n {0*vdd})
xbdin2 din2_src 0 0 vkit vkit din2 sky130_fd_sc_hd__buf_2
vdin3 din3_src 0 pwl(0.0000n {0*vdd} 40.0000n {0*vdd} 40.1000n {1*vdd} 80.0000n {1*vdd} 80.1000n {0*vdd} 120.0000n {0*vdd} 120.1000n {1*vdd} 140.0000n {1*vdd} 140.1000n {0*vdd} 160.0000n {0*vdd} 160.1000n {1*vdd} 180.0000n {1*vdd} 180.1000n {0*vdd} 200.0000n {0*vdd} 200.1000n {1*vdd} 240.0000n {1*vdd} 240.1000n {0*vdd} 260.0000n {0*vdd} 260.1000n {1*vdd} 280.0000n {1*vdd} 280.1000n {0*vdd})
xbdin3 din3_src 0 0 vkit vkit din3 sky130_fd_sc_hd__buf_2
vtrim trim_src 0 0
xbtrim0 trim_src 0 0 vkit vkit trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim_src 0 0 vkit vkit trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim_src 0 0 vkit vkit trim2 sky130_fd_sc_hd__buf_2
xbtrim3 trim_src 0 0 vkit vkit trim3 sky130_fd_sc_hd__buf_2
xbtrim4 trim_src 0 0 vkit vkit trim4 sky130_fd_sc_hd__buf_2
xbtrim5 trim_src 0 0 vkit vkit trim5 sky130_fd_sc_hd__buf_2
xbtrim6 trim_src 0 0 vkit vkit trim6 sky130_fd_sc_hd__buf_2
xbtrim7 trim_src 0 0 vkit vkit trim7 sky130_fd_sc_hd__buf_2
xbtrim8 trim_src 0 0 vkit vkit trim8 sky130_fd_sc_hd__buf_2
xbtrim9 trim_src 0 0 vkit vkit trim9 sky130_fd_sc_hd__buf_2
xbtrim10 trim_src 0 0 vkit vkit trim10 sky130_fd_sc_hd__buf_2
xbtrim11 trim_src 0 0 vkit vkit trim11 sky130_fd_sc_hd__buf_2
xbtrim12 trim_src 0 0 vkit vkit trim12 sky130_fd_sc_hd__buf_2
xbtrim13 trim_src 0 0 vkit vkit trim13 sky130_fd_sc_hd__buf_2
xbtrim14 trim_src 0 0 vkit vkit trim14 sky130_fd_sc_hd__buf_2
xbtrim15 trim_src 0 0 vkit vkit trim15 sky130_fd_sc_hd__buf_2
xbtrim16 trim_src 0 0 vkit vkit trim16 sky130_fd_sc_hd__buf_2
xbtrim17 trim_src 0 0 vkit vkit trim17 sky130_fd_sc_hd__buf_2
xbtrim18 trim_src 0 0 vkit vkit trim18 sky130_fd_sc_hd__buf_2
xbtrim19 trim_src 0 0 vkit vkit trim19 sky130_fd_sc_hd__buf_2

.save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk) v(xdut.sae) v(xdut.xgroup0.xcore.dl) v(xdut.xgroup0.xcore.dlb) v(xdut.rd0) v(xdut.rd1) v(xdut.rd2) v(xdut.rd3) v(xdut.rd4) v(xdut.rd5) v(xdut.rd6) v(xdut.rd7) v(xdut.rd8) v(xdut.rd9) v(xdut.rd10) v(xdut.rd11) v(xdut.rd12) v(xdut.rd13) v(xdut.rd14) v(xdut.rd15) v(xdut.wr0) v(xdut.wr1) v(xdut.wr2) v(xdut.wr3) v(xdut.wr4) v(xdut.wr5) v(xdut.wr6) v(xdut.wr7) v(xdut.wr8) v(xdut.wr9) v(xdut.wr10) v(xdut.wr11) v(xdut.wr12) v(xdut.wr13) v(xdut.wr14) v(xdut.wr15)
.control
set num_threads=1
tran 1n 300.0n
rusage all
meas tran vdd_level find v(vdd) at=299.0n
let half = vdd_level / 2
let errors = 0
let checked = 0
meas tran c4b0 find v(dout0) at=99.0000n
let errors = errors + (c4b0 gt half)
let checked = checked + 1
meas tran c4b1 find v(dout1) at=99.0000n
let errors = errors + (c4b1 lt half)
let checked = checked + 1
meas tran c4b2 find v(dout2) at=99.0000n
let errors = errors + (c4b2 lt half)
let checked = checked + 1
meas tran c4b3 find v(dout3) at=99.0000n
let errors = errors + (c4b3 gt half)
let checked = checked + 1
meas tran c6b0 find v(dout0) at=139.0000n
let errors = errors + (c6b0 lt half)
let checked = checked + 1
meas tran c6b1 find v(dout1) at=139.0000n
let errors = errors + (c6b1 gt half)
let checked = checked + 1
meas tran c6b2 find v(dout2) at=139.0000n
let errors = errors + (c6b2 gt half)
let checked = checked + 1
meas tran c6b3 find v(dout3) at=139.0000n
let errors = errors + (c6b3 lt half)
let checked = checked + 1
meas tran c7b0 find v(dout0) at=159.0000n
let errors = errors + (c7b0 gt half)
let checked = checked + 1
meas tran c7b1 find v(dout1) at=159.0000n
let errors = errors + (c7b1 lt half)
let checked = checked + 1
meas tran c7b2 find v(dout2) at=159.0000n
let errors = errors + (c7b2 lt half)
let checked = checked + 1
meas tran c7b3 find v(dout3) at=159.0000n
let errors = errors + (c7b3 gt half)
let checked = checked + 1
meas tran c11b0 find v(dout0) at=239.0000n
let errors = errors + (c11b0 lt half)
let checked = checked + 1
meas tran c11b1 find v(dout1) at=239.0000n
let errors = errors + (c11b1 gt half)
let checked = checked + 1
meas tran c11b2 find v(dout2) at=239.0000n
let errors = errors + (c11b2 gt half)
let checked = checked + 1
meas tran c11b3 find v(dout3) at=239.0000n
let errors = errors + (c11b3 lt half)
let checked = checked + 1
meas tran c12b0 find v(dout0) at=259.0000n
let errors = errors + (c12b0 gt half)
let checked = checked + 1
meas tran c12b1 find v(dout1) at=259.0000n
let errors = errors + (c12b1 lt half)
let checked = checked + 1
meas tran c12b2 find v(dout2) at=259.0000n
let errors = errors + (c12b2 lt half)
let checked = checked + 1
meas tran c12b3 find v(dout3) at=259.0000n
let errors = errors + (c12b3 gt half)
let checked = checked + 1
meas tran c13b0 find v(dout0) at=279.0000n
let errors = errors + (c13b0 lt half)
let checked = checked + 1
meas tran c13b1 find v(dout1) at=279.0000n
let errors = errors + (c13b1 gt half)
let checked = checked + 1
meas tran c13b2 find v(dout2) at=279.0000n
let errors = errors + (c13b2 gt half)
let checked = checked + 1
meas tran c13b3 find v(dout3) at=279.0000n
let errors = errors + (c13b3 lt half)
let checked = checked + 1
meas tran hold5b0 max v(dout0) from=99.0000n to=130.0000n
let errors = errors + (hold5b0 gt half)
let checked = checked + 1
meas tran hold5b1 min v(dout1) from=99.0000n to=130.0000n
let errors = errors + (hold5b1 lt half)
let checked = checked + 1
meas tran hold5b2 min v(dout2) from=99.0000n to=130.0000n
let errors = errors + (hold5b2 lt half)
let checked = checked + 1
meas tran hold5b3 max v(dout3) from=99.0000n to=130.0000n
let errors = errors + (hold5b3 gt half)
let checked = checked + 1
let access = 0
let split = vdd_level
let swing = 0
meas tran t4sae when v(xdut.sae)=$&half td=90.0000n rise=1
meas tran p4sae find v(xdut.xgroup0.xcore.dl) at=t4sae
meas tran n4sae find v(xdut.xgroup0.xcore.dlb) at=t4sae
if abs(p4sae - n4sae) < split
let split = abs(p4sae - n4sae)
end
meas tran t4close when v(xdut.rd5)=$&half td=90.0000n fall=1
meas tran p4close find v(xdut.xgroup0.xcore.dl) at=t4close
meas tran n4close find v(xdut.xgroup0.xcore.dlb) at=t4close
if abs(p4close - n4close) > swing
let swing = abs(p4close - n4close)
end
meas tran a6b0 trig v(clk) val=$&half td=129.0000n rise=1 targ v(dout0) val=$&half td=130.0000n rise=1
if a6b0 > access
let access = a6b0
end
meas tran a6b1 trig v(clk) val=$&half td=129.0000n rise=1 targ v(dout1) val=$&half td=130.0000n fall=1
if a6b1 > access
let access = a6b1
end
meas tran a6b2 trig v(clk) val=$&half td=129.0000n rise=1 targ v(dout2) val=$&half td=130.0000n fall=1
if a6b2 > access
let access = a6b2
end
meas tran a6b3 trig v(clk) val=$&half td=129.0000n rise=1 targ v(dout3) val=$&half td=130.0000n rise=1
if a6b3 > access
let access = a6b3
end
meas tran t6sae when v(xdut.sae)=$&half td=130.0000n rise=1
meas tran p6sae find v(xdut.xgroup0.xcore.dl) at=t6sae
meas tran n6sae find v(xdut.xgroup0.xcore.dlb) at=t6sae
if abs(p6sae - n6sae) < split
let split = abs(p6sae - n6sae)
end
meas tran t6close when v(xdut.rd5)=$&half td=130.0000n fall=1
meas tran p6close find v(xdut.xgroup0.xcore.dl) at=t6close
meas tran n6close find v(xdut.xgroup0.xcore.dlb) at=t6close
if abs(p6close - n6close) > swing
let swing = abs(p6close - n6close)
end
meas tran a7b0 trig v(clk) val=$&half td=149.0000n rise=1 targ v(dout0) val=$&half td=150.0000n fall=1
if a7b0 > access
let access = a7b0
end
meas tran a7b1 trig v(clk) val=$&half td=149.0000n rise=1 targ v(dout1) val=$&half td=150.0000n rise=1
if a7b1 > access
let access = a7b1
end
meas tran a7b2 trig v(clk) val=$&half td=149.0000n rise=1 targ v(dout2) val=$&half td=150.0000n rise=1
if a7b2 > access
let access = a7b2
end
meas tran a7b3 trig v(clk) val=$&half td=149.0000n rise=1 targ v(dout3) val=$&half td=150.0000n fall=1
if a7b3 > access
let access = a7b3
end
meas tran t7sae when v(xdut.sae)=$&half td=150.0000n rise=1
meas tran p7sae find v(xdut.xgroup0.xcore.dl) at=t7sae
meas tran n7sae find v(xdut.xgroup0.xcore.dlb) at=t7sae
if abs(p7sae - n7sae) < split
let split = abs(p7sae - n7sae)
end
meas tran t7close when v(xdut.rd10)=$&half td=150.0000n fall=1
meas tran p7close find v(xdut.xgroup0.xcore.dl) at=t7close
meas tran n7close find v(xdut.xgroup0.xcore.dlb) at=t7close
if abs(p7close - n7close) > swing
let swing = abs(p7close - n7close)
end
meas tran a11b0 trig v(clk) val=$&half td=229.0000n rise=1 targ v(dout0) val=$&half td=230.0000n rise=1
if a11b0 > access
let access = a11b0
end
meas tran a11b1 trig v(clk) val=$&half td=229.0000n rise=1 targ v(dout1) val=$&half td=230.0000n fall=1
if a11b1 > access
let access = a11b1
end
meas tran a11b2 trig v(clk) val=$&half td=229.0000n rise=1 targ v(dout2) val=$&half td=230.0000n fall=1
if a11b2 > access
let access = a11b2
end
meas tran a11b3 trig v(clk) val=$&half td=229.0000n rise=1 targ v(dout3) val=$&half td=230.0000n rise=1
if a11b3 > access
let access = a11b3
end
meas tran t11sae when v(xdut.sae)=$&half td=230.0000n rise=1
meas tran p11sae find v(xdut.xgroup0.xcore.dl) at=t11sae
meas tran n11sae find v(xdut.xgroup0.xcore.dlb) at=t11sae
if abs(p11sae - n11sae) < split
let split = abs(p11sae - n11sae)
end
meas tran t11close when v(xdut.rd5)=$&half td=230.0000n fall=1
meas tran p11close find v(xdut.xgroup0.xcore.dl) at=t11close
meas tran n11close find v(xdut.xgroup0.xcore.dlb) at=t11close
if abs(p11close - n11close) > swing
let swing = abs(p11close - n11close)
end
meas tran a12b0 trig v(clk) val=$&half td=249.0000n rise=1 targ v(dout0) val=$&half td=250.0000n fall=1
if a12b0 > access
let access = a12b0
end
meas tran a12b1 trig v(clk) val=$&half td=249.0000n rise=1 targ v(dout1) val=$&half td=250.0000n rise=1
if a12b1 > access
let access = a12b1
end
meas tran a12b2 trig v(clk) val=$&half td=249.0000n rise=1 targ v(dout2) val=$&half td=250.0000n rise=1
if a12b2 > access
let access = a12b2
end
meas tran a12b3 trig v(clk) val=$&half td=249.0000n rise=1 targ v(dout3) val=$&half td=250.0000n fall=1
if a12b3 > access
let access = a12b3
end
meas tran t12sae when v(xdut.sae)=$&half td=250.0000n rise=1
meas tran p12sae find v(xdut.xgroup0.xcore.dl) at=t12sae
meas tran n12sae find v(xdut.xgroup0.xcore.dlb) at=t12sae
if abs(p12sae - n12sae) < split
let split = abs(p12sae - n12sae)
end
meas tran t12close when v(xdut.rd5)=$&half td=250.0000n fall=1
meas tran p12close find v(xdut.xgroup0.xcore.dl) at=t12close
meas tran n12close find v(xdut.xgroup0.xcore.dlb) at=t12close
if abs(p12close - n12close) > swing
let swing = abs(p12close - n12close)
end
meas tran a13b0 trig v(clk) val=$&half td=269.0000n rise=1 targ v(dout0) val=$&half td=270.0000n rise=1
if a13b0 > access
let access = a13b0
end
meas tran a13b1 trig v(clk) val=$&half td=269.0000n rise=1 targ v(dout1) val=$&half td=270.0000n fall=1
if a13b1 > access
let access = a13b1
end
meas tran a13b2 trig v(clk) val=$&half td=269.0000n rise=1 targ v(dout2) val=$&half td=270.0000n fall=1
if a13b2 > access
let access = a13b2
end
meas tran a13b3 trig v(clk) val=$&half td=269.0000n rise=1 targ v(dout3) val=$&half td=270.0000n rise=1
if a13b3 > access
let access = a13b3
end
meas tran t13sae when v(xdut.sae)=$&half td=270.0000n rise=1
meas tran p13sae find v(xdut.xgroup0.xcore.dl) at=t13sae
meas tran n13sae find v(xdut.xgroup0.xcore.dlb) at=t13sae
if abs(p13sae - n13sae) < split
let split = abs(p13sae - n13sae)
end
meas tran t13close when v(xdut.rd10)=$&half td=270.0000n fall=1
meas tran p13close find v(xdut.xgroup0.xcore.dl) at=t13close
meas tran n13close find v(xdut.xgroup0.xcore.dlb) at=t13close
if abs(p13close - n13close) > swing
let swing = abs(p13close - n13close)
end
let line = 0
meas tran m14rd0 max v(xdut.rd0) from=290.0000n to=299.5000n
if m14rd0 > line
let line = m14rd0
end
meas tran m14rd1 max v(xdut.rd1) from=290.0000n to=299.5000n
if m14rd1 > line
let line = m14rd1
end
meas tran m14rd2 max v(xdut.rd2) from=290.0000n to=299.5000n
if m14rd2 > line
let line = m14rd2
end
meas tran m14rd3 max v(xdut.rd3) from=290.0000n to=299.5000n
if m14rd3 > line
let line = m14rd3
end
meas tran m14rd4 max v(xdut.rd4) from=290.0000n to=299.5000n
if m14rd4 > line
let line = m14rd4
end
meas tran m14rd5 max v(xdut.rd5) from=290.0000n to=299.5000n
if m14rd5 > line
let line = m14rd5
end
meas tran m14rd6 max v(xdut.rd6) from=290.0000n to=299.5000n
if m14rd6 > line
let line = m14rd6
end
meas tran m14rd7 max v(xdut.rd7) from=290.0000n to=299.5000n
if m14rd7 > line
let line = m14rd7
end
meas tran m14rd8 max v(xdut.rd8) from=290.0000n to=299.5000n
if m14rd8 > line
let line = m14rd8
end
meas tran m14rd9 max v(xdut.rd9) from=290.0000n to=299.5000n
if m14rd9 > line
let line = m14rd9
end
meas tran m14rd10 max v(xdut.rd10) from=290.0000n to=299.5000n
if m14rd10 > line
let line = m14rd10
end
meas tran m14rd11 max v(xdut.rd11) from=290.0000n to=299.5000n
if m14rd11 > line
let line = m14rd11
end
meas tran m14rd12 max v(xdut.rd12) from=290.0000n to=299.5000n
if m14rd12 > line
let line = m14rd12
end
meas tran m14rd13 max v(xdut.rd13) from=290.0000n to=299.5000n
if m14rd13 > line
let line = m14rd13
end
meas tran m14rd14 max v(xdut.rd14) from=290.0000n to=299.5000n
if m14rd14 > line
let line = m14rd14
end
meas tran m14rd15 max v(xdut.rd15) from=290.0000n to=299.5000n
if m14rd15 > line
let line = m14rd15
end
meas tran m14wr0 max v(xdut.wr0) from=290.0000n to=299.5000n
if m14wr0 > line
let line = m14wr0
end
meas tran m14wr1 max v(xdut.wr1) from=290.0000n to=299.5000n
if m14wr1 > line
let line = m14wr1
end
meas tran m14wr2 max v(xdut.wr2) from=290.0000n to=299.5000n
if m14wr2 > line
let line = m14wr2
end
meas tran m14wr3 max v(xdut.wr3) from=290.0000n to=299.5000n
if m14wr3 > line
let line = m14wr3
end
meas tran m14wr4 max v(xdut.wr4) from=290.0000n to=299.5000n
if m14wr4 > line
let line = m14wr4
end
meas tran m14wr5 max v(xdut.wr5) from=290.0000n to=299.5000n
if m14wr5 > line
let line = m14wr5
end
meas tran m14wr6 max v(xdut.wr6) from=290.0000n to=299.5000n
if m14wr6 > line
let line = m14wr6
end
meas tran m14wr7 max v(xdut.wr7) from=290.0000n to=299.5000n
if m14wr7 > line
let line = m14wr7
end
meas tran m14wr8 max v(xdut.wr8) from=290.0000n to=299.5000n
if m14wr8 > line
let line = m14wr8
end
meas tran m14wr9 max v(xdut.wr9) from=290.0000n to=299.5000n
if m14wr9 > line
let line = m14wr9
end
meas tran m14wr10 max v(xdut.wr10) from=290.0000n to=299.5000n
if m14wr10 > line
let line = m14wr10
end
meas tran m14wr11 max v(xdut.wr11) from=290.0000n to=299.5000n
if m14wr11 > line
let line = m14wr11
end
meas tran m14wr12 max v(xdut.wr12) from=290.0000n to=299.5000n
if m14wr12 > line
let line = m14wr12
end
meas tran m14wr13 max v(xdut.wr13) from=290.0000n to=299.5000n
if m14wr13 > line
let line = m14wr13
end
meas tran m14wr14 max v(xdut.wr14) from=290.0000n to=299.5000n
if m14wr14 > line
let line = m14wr14
end
meas tran m14wr15 max v(xdut.wr15) from=290.0000n to=299.5000n
if m14wr15 > line
let line = m14wr15
end
meas tran t14sae when v(xdut.sae)=$&half td=290.0000n rise=1
let test_sae_ns = (t14sae - 290.0000e-9) * 1e9
let read_sae_ns = (t13sae - 270.0000e-9) * 1e9
let bit_errors = errors
let bits_checked = checked
let access_ns = access * 1e9
let split_mv = split * 1e3
let swing_mv = swing * 1e3
let test_line_pct = 100 * line / vdd_level
print bit_errors bits_checked access_ns split_mv swing_mv
print test_line_pct read_sae_ns test_sae_ns
.endc
.end
