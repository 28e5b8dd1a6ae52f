* ctrl: input flops, precharge, row enables, sense enable and the write window
.include gates.sp

.subckt ctrl clk csb web tm addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ d0 d1 d2 d3 preb rden wren wen sae tmr vdd vss

* clock buffer, drives the 13 flops
xclk0 clk clkb vdd vss ctrl_inv wn=0.84 wp=1.68
xclk1 clkb clki vdd vss ctrl_inv wn=2 wp=4
* clock wire to the flops, 40 um, estimate
cclki clki vss 6f

* input flops
xfa0 addr0 clki ra0 ra0b vdd vss dff
xfa1 addr1 clki ra1 ra1b vdd vss dff
xfa2 addr2 clki ra2 ra2b vdd vss dff
xfa3 addr3 clki ra3 ra3b vdd vss dff
xfa4 addr4 clki ra4 ra4b vdd vss dff
xfa5 addr5 clki ra5 ra5b vdd vss dff
xfd0 din0 clki d0 d0b vdd vss dff
xfd1 din1 clki d1 d1b vdd vss dff
xfd2 din2 clki d2 d2b vdd vss dff
xfd3 din3 clki d3 d3b vdd vss dff
xfw web clki webr webrb vdd vss dff
xfc csb clki csr csrb vdd vss dff
xft tm clki tmr tmrb vdd vss dff

xcol ra0 ra1 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss coldec

* access: selected and not in test mode
xact csr tmr act vdd vss ctrl_nor2

* precharge released while clk is high on an access, held all cycle otherwise
xpre0 clki act prebb vdd vss ctrl_nand2
xpre1 prebb preb vdd vss ctrl_inv wn=2 wp=4

* Decode replica: four stages cover clk to q, predecode and the row NOR,
* 0.79 ns at tt and 1.2 ns at ss and -40 C, where the delay line is 10% slower than the decode.
xrep0 clki rep1 vdd vss delayline
xrep1 rep1 rep2 vdd vss delayline
xrep2 rep2 rep3 vdd vss delayline
xrep3 rep3 cdly vdd vss delayline
xgo0 cdly act gob vdd vss ctrl_nand2
xgo1 gob go vdd vss ctrl_inv wn=0.84 wp=1.68

* sense trigger on a registered read or in test mode
xtr0 go webr rtrigb vdd vss ctrl_nand2
xtr1 cdly tmr ttrigb vdd vss ctrl_nand2
xtr2 rtrigb ttrigb trig vdd vss ctrl_nand2

* Sense delay: one stage and two small inverters after the trigger. The stage alone left 23 mV
* of split at -40 C; a second stage gave 350 mV and 4% more supply current (failure note on
* supply current).
xsd0 trig sd1 vdd vss delayline
xsd1 sd1 sd1b vdd vss ctrl_inv
xsd2 sd1b saed vdd vss ctrl_inv
xsb0 saed saeb vdd vss ctrl_inv wn=0.84 wp=1.68
xsb1 saeb sae vdd vss ctrl_inv wn=3 wp=6

* write window of two stages, several times the slowest flip of the write bench
xwt0 go webrb wtrigb vdd vss ctrl_nand2
xwt1 wtrigb wtrig vdd vss ctrl_inv
xwd0 wtrig wd1 vdd vss delayline
xwd1 wd1 wdone vdd vss delayline
xwd6 wdone wdoneb vdd vss ctrl_inv

* row enables: WR and the write drivers for the window, RD for a write or until sae
xwe0 go webrb wdoneb wrenb vdd vss ctrl_nand3
xwe1 wrenb wren vdd vss ctrl_inv wn=1.5 wp=3
xwe2 wrenb wen vdd vss ctrl_inv wn=0.84 wp=1.68
xrd0 go webr saeb rdenb vdd vss ctrl_nand3
xrd1 rdenb wrenb rden vdd vss ctrl_nand2 wn=2 wp=2
.ends ctrl
