* ctrl: input flops, precharge, row enables, sense enable and the write window
.include gates.sp

* Output stages of the lines that leave ctrl. The write and trim benches instantiate these
* rather than copying their sizes.
.subckt clock_buffer clk clki clkb vdd vss
xclk0 clk clkb vdd vss ctrl_inv wn=2 wp=4
xclk1 clkb clki vdd vss ctrl_inv wn=2 wp=4
.ends clock_buffer

.subckt preb_driver in out vdd vss
xinv in out vdd vss ctrl_inv wn=1 wp=2
.ends preb_driver

.subckt go_driver in out vdd vss
xinv in out vdd vss ctrl_inv wn=0.84 wp=1.68
.ends go_driver

.subckt sae_driver in out vdd vss
xinv in out vdd vss ctrl_inv wn=2 wp=4
.ends sae_driver

.subckt wen_driver in out vdd vss
xinv in out vdd vss ctrl_inv wn=2 wp=4
.ends wen_driver

* Write window: two stages and five small inverters. One stage with three inverters left wen a
* runt at sf and -40 C on the drawn write drivers' wiring, and one stage with five still missed a
* mismatched cell at fs and 125 C, where the NMOS pass is slow against the strong pull-up.
.subckt write_window go webrb tmrb rdenb wren rden wen vdd vss
xwt0 go webrb tmrb wtrigb vdd vss ctrl_nand3
xwt1 wtrigb wtrig vdd vss ctrl_inv
xwd0 wtrig wd0 vdd vss delayline
xwd6 wd0 wd1 vdd vss delayline
xwd1 wd1 wd1b vdd vss ctrl_inv
xwd2 wd1b wd2 vdd vss ctrl_inv
xwd4 wd2 wd2b vdd vss ctrl_inv
xwd5 wd2b wdone vdd vss ctrl_inv
xwd3 wdone wdoneb vdd vss ctrl_inv

* row enables: WR and the write drivers for the window, RD for a write or while rdenb is low
xwe0 wtrig wdoneb wrenb vdd vss ctrl_nand2 wn=1.26 wp=1.68
xwe1 wrenb wren vdd vss ctrl_inv wn=1.5 wp=3
xwe2 wrenb wen vdd vss wen_driver
xrd1 rdenb wrenb rden vdd vss ctrl_nand2 wn=3 wp=4
.ends write_window

.subckt ctrl clk csb web tm addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ d0 d1 d2 d3 preb rden wren wen sae tmr vdd vss

* Clock buffer: both phases go to the 13 flops, which have no clock inverters of their own.
xclk clk clki clkb vdd vss clock_buffer

* clock wires to the flops, 40 um each, estimate
cclki clki vss 6f
cclkb clkb vss 6f

* input flops
xfa0 addr0 clki clkb ra0 ra0b vdd vss dff
xfa1 addr1 clki clkb ra1 ra1b vdd vss dff
xfa2 addr2 clki clkb ra2 ra2b vdd vss dff
xfa3 addr3 clki clkb ra3 ra3b vdd vss dff
xfa4 addr4 clki clkb ra4 ra4b vdd vss dff
xfa5 addr5 clki clkb ra5 ra5b vdd vss dff
xfd0 din0 clki clkb d0 d0b vdd vss dff
xfd1 din1 clki clkb d1 d1b vdd vss dff
xfd2 din2 clki clkb d2 d2b vdd vss dff
xfd3 din3 clki clkb d3 d3b vdd vss dff
xfw web clki clkb webr webrb vdd vss dff
xfc csb clki clkb csr csrb vdd vss dff
xft tm clki clkb tmr tmrb vdd vss dff

xcol ra0 ra1 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss coldec

* precharge released while clk is high on a selected cycle, test mode included
xpre0 clki csrb prebb vdd vss ctrl_nand2
xpre1 prebb preb vdd vss preb_driver

* Decode replica: four stages cover clk to q, predecode and the row NOR. In the macro at tt the
* chain takes 1.09 ns from clki to cdly rising and 1.04 ns falling.
xrep0 clki rep1 vdd vss delayline
xrep1 rep1 rep2 vdd vss delayline
xrep2 rep2 rep3 vdd vss delayline
xrep3 rep3 cdly vdd vss delayline
xgo0 cdly csrb gob vdd vss ctrl_nand2
xgo1 gob go vdd vss go_driver

* cycle type: test mode senses like a read but opens no row
xsense webrb tmrb sense vdd vss ctrl_nand2
xrdrow webrb tmr rdrow vdd vss ctrl_nor2
xtr0 go sense trigb vdd vss ctrl_nand2
xtr1 trigb trig vdd vss ctrl_inv

* Sense delay: one stage and two small inverters after the trigger. The stage alone left 23 mV
* of split at -40 C, a second stage gave 350 mV and 4% more supply current (failure note on
* supply current).
xsd0 trig sd1 vdd vss delayline
xsd1 sd1 sd1b vdd vss ctrl_inv
xsd2 sd1b saed vdd vss ctrl_inv
xsb0 saed saeb vdd vss ctrl_inv wn=0.84 wp=1.68
xsb1 saeb sae vdd vss sae_driver

* write window, and the row enables with RD held until the read close
xwin go webrb tmrb rdenb wren rden wen vdd vss write_window

* Read close: five inverters after the trigger, so that RD falls about when sae rises. The row
* driver closes RD 0.3 ns after rden falls, and closing on saeb left RD open 0.4 ns past sae at
* tt. Four stages were too short at sf and -40 C, where RD did not open on two reads.
xcl0 trig cl1 vdd vss ctrl_inv
xcl1 cl1 cl2 vdd vss ctrl_inv
xcl2 cl2 cl3 vdd vss ctrl_inv
xcl3 cl3 cl4 vdd vss ctrl_inv
xcl4 cl4 closeb vdd vss ctrl_inv

* read enable from go until the close
xrd0 go rdrow closeb rdenb vdd vss ctrl_nand3 wn=1.26 wp=1.68
.ends ctrl
