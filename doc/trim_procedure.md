# Production trim procedure

Each of PARVIS's four sense amplifiers is trimmed once, at wafer or final test, by the trim controller (rtl/trim_ctrl.sv) that sits beside the macro. The tester starts the controller, waits for done, reads the four 5-bit codes and the fail bits, fuses the codes, and checks the fused part in normal mode. The trim runs at 1.8 V and 27 C, because the codes are found there and held over supply and temperature.

## Connections

The controller's tm and trim[19:0] drive the macro's tm and trim pins, and the macro's dout[3:0] drives the controller's sa_pol[3:0]. The fuse block, which is not part of this IP, drives fuse[19:0]. The tester reaches the macro's clk, csb, web, addr and din and the controller's rst_n, start, trim, done and fail, through a test mux or scan as the chip provides.

| Pin | Driven by | During the trim |
|---|---|---|
| vdd | tester | 1.80 V, 27 C |
| clk | tester | 50 MHz, 50% duty (20 ns period) |
| rst_n | tester | low for at least one cycle, then high |
| csb | tester | low for the whole search |
| web | tester | high |
| addr[5:0], din[3:0] | tester | any fixed value (no row opens in test mode) |
| start | tester | high for one cycle |
| tm | controller | high from the edge after start until the search ends |
| trim[19:0] | controller | the trial codes, then the codes found |
| done, fail[3:0] | controller | read by the tester when done is high |

## Cycle by cycle

A trial takes two clock cycles. The controller puts the trial code on trim at a rising edge and lets it settle for a whole cycle, because trim reaches the sense amplifiers unregistered. The macro registers the next test-mode read at the following edge, and dout of that read is valid within the access time (under 6 ns) and held. The controller samples it at the edge after, which also starts the next trial.

| Edge after start | tm | What happens |
|---|---|---|
| 0 | rises | start is seen. Every group's code is sign 0, magnitude 0 |
| 1 | high | the macro reads in test mode with the code settled (sign trial) |
| 2 | high | the controller takes each group's sign from dout and tries magnitude bit 3 |
| 3 | high | test-mode read of the bit 3 trial |
| 4 | high | bit 3 is kept where the polarity did not change, and bit 2 is tried |
| 5, 6 | high | the same for bit 2, then bit 1 is tried |
| 7, 8 | high | the same for bit 1, then bit 0 is tried |
| 9 | high | test-mode read of the bit 0 trial |
| 10 | falls | bit 0 is decided, done rises, the codes stay on trim, and fail[g] is set for a group whose trial at magnitude 15 kept its polarity |

The search takes ten cycles, 200 ns at 50 MHz, for the four groups at once. Each trial compares the offset against the trial magnitude less half an LSB, because the half-unit finger that tm turns on sits on the side opposite the sign, so the code found is close to the nearest one. It can be one code away where the half unit or a bit weighs far from its share (sense amplifier document, Results).

## Steps

1. Power the part at 1.80 V and 27 C, run clk, and hold rst_n low for at least one cycle, then release it. With done low, trim follows fuse, which is unprogrammed.
2. Hold csb low and web high, pulse start high for one cycle, and wait eleven cycles (done is high from edge 10).
3. Read fail[3:0]. A part with any fail bit set has an offset beyond the code's range in that group and is rejected.
4. Read trim[19:0] and program it into the fuses. The controller holds the codes until the next start or reset, so the read can be repeated.
5. Pulse rst_n low. The controller leaves the search state and trim follows fuse. Read trim[19:0] again and compare it with the code read in step 4. A mismatch rejects the part.
6. In normal mode, write a checkerboard to all 64 words and read it back, then the inverse, at 1.80 V (256 cycles, 5.1 us at 50 MHz). Any wrong bit rejects the part. The offset that remains after the code is checked only by simulation (the trim bench), not on the tester, because a read's split of 100 mV or more hides a few millivolts of offset.

The trim itself takes 210 ns and the normal-mode check 5.1 us, so the fuse programming, whose time is set by the fuse block, dominates the test time.

## Figures

The timing of the search is that of the controller's logic bench around the macro's model and of the co-simulation against the extracted colcore, which are described in the trim controller document. The access time under 6 ns is from the rw bench, extracted, in the CI run of 8b5507c (4.75 ns at ss, 1.62 V and 125 C, and 3.38 ns at tt, 125 C).
