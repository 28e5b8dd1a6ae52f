# Trim controller

The trim controller sits beside the macro and finds the 5-bit code of each of the four sense amplifiers. It runs the same search as the trim bench, on all four groups at once. We hold tm high so that every macro cycle is a read in which no wordline opens, run one trial at magnitude 0 with sign 0 to find each group's sign, and then set each magnitude bit from the MSB down, keeping it while the latch polarity stays that of the sign trial. When the search ends, the controller holds the codes on trim and raises done, and the tester blows them into the fuses. Outside a search, trim follows fuse. The RTL is rtl/trim_ctrl.sv, synthesisable SystemVerilog.

Because the half-unit finger is on while tm is high, each trial compares the offset against the trial magnitude less half an LSB. With an exact half unit and binary bits the search rounds to the nearest code. In the macro the half unit weighs 0.52 to 0.66 LSB on the schematic with no mismatch and 0.14 to 0.56 LSB on the extracted core with mismatch, and a bit can weigh far from its share, so the code found can be one away from the nearest (sense amplifier document, step per LSB and Results, both from commit 5a46bbe). With an exact half unit and an LSB of 1.3 mV, an offset of +4.68 mV (3.6 LSB) gives code +4, and -4.42 mV (-3.4 LSB) gives -3. A group whose last trial, at magnitude 15, keeps its polarity has an offset beyond 14.5 LSB. It raises its fail bit, and the production procedure rejects the part.

## Pins

| Pin | Dir | Function |
|---|---|---|
| clk | in | The macro's clock, 50 MHz. Every register changes on the rising edge |
| rst_n | in | Asynchronous reset, active low. It returns the controller to normal mode |
| start | in | Sampled on the rising edge. High starts the search, and high during a search starts it again |
| sa_pol[3:0] | in | The macro's dout. In test mode each bit is its group's latch polarity |
| fuse[19:0] | in | Codes from the fuse bank, in the same layout as trim |
| tm | out | To the macro's tm pin. High for the whole search |
| trim[19:0] | out | To the macro's trim pins. trim[5g+4] is group g's sign and trim[5g+3:5g] its magnitude |
| done | out | High once the search has ended, until the next start or reset |
| fail[3:0] | out | Valid with done. High for a group whose offset is beyond the code's range |

trim is not registered in the macro. It goes straight to the sense amplifiers' finger switches, so every code must have settled before the read that judges it.

## States

| State | tm | trim | done | Left on |
|---|---|---|---|---|
| Normal (after reset) | 0 | fuse | 0 | start |
| Search | 1 | the code on trial | 0 | the fifth decision, start (search again) or reset |
| Done | 0 | the codes found | 1 | start or reset |

Inside the search, a 3-bit step register counts the trials (4 for the sign trial, then 3 down to 0 for the magnitude bit on trial), and a settle bit splits each trial into its two cycles. The sign register of each group doubles as the polarity of its sign trial, since the sign is that polarity. The controller holds 30 flops in all.

## Timing of a trial

The macro registers tm and csb on the rising edge, and a test-mode read's dout is valid within the 6 ns access time and held until the next read. A trial therefore takes two cycles. The code goes out on the edge that begins the trial and has a whole cycle to settle. The read registered at the next edge uses it, and its dout is sampled at the edge after that, which begins the next trial. The macro also reads at the edge where the code changes, but that read's dout is replaced by the next read's before the controller samples, so it is never used.

Edges are counted from the one that samples start (edge 0).

| Edge | Controller | Macro |
|---|---|---|
| 0 | tm rises, trim goes to sign 0 and magnitude 0 in every group | registers tm low (a normal read) |
| 1 | nothing changes | registers tm high and reads with the code of edge 0 |
| 1 + 6 ns at most | | dout shows the sign trial |
| 2 | each sign takes sa_pol, and magnitude bit 3 goes on trial | reads with the code changing, unused |
| 3 | | reads with bit 3 on trial |
| 4 | bit 3 kept or dropped, bit 2 on trial | unused read |
| 6, 8 | bits 2 and 1 decided, bits 1 and 0 on trial | unused reads |
| 10 | bit 0 decided, fail set, done high, tm low | unused read |
| 11 | | registers tm low |

A whole search takes five trials, or ten cycles (200 ns at 50 MHz) from the start edge to done. The code on trim changes only at the even edges, so each judged read sees a code that has been stable for a full period. The constraints allow sa_pol 6 ns after the edge, leaving 14 ns of the cycle for the decision logic, and give the trim outputs 4 ns before the next edge.

## Testbenches

Both testbenches run in Icarus (iverilog -g2012) through `python3 -m measure.logic`, which compiles and runs them in its own run folder and prints failures and checks summed over both, and the reset test's unknown_outputs. A compile error, a non-zero exit, or a missing, repeated or garbled figure fails the run.

benches/logic/trim_ctrl_tb.sv places the controller around the macro's real-number model (model/parvis.sv). The controller drives the model's tm and trim, the model's dout is sa_pol, csb is held low and web high, and the clock is 50 MHz. Before each search the testbench sets the model's step_mv and offset_raw_mv of each group, and works out the expected code from the offset and the step (the nearest code, clipped at magnitude 15, with fail beyond 14.5 LSB). Every search also checks that it took ten cycles, that trim did not change on any odd edge, and that tm is low at done.

| Case | Searches |
|---|---|
| Each group 0.1 LSB on each side of every boundary between codes (0.5 to 14.5 LSB, both signs), the four groups on different boundaries, at steps of 1.3, 2.49, 4.06 and 0.7 mV | 60 |
| Zero and small offsets (0, +-0.3 and -0.45 LSB) | 1 |
| One group at +40 or -33 mV (beyond the range), the other three in range | 4 |
| +-14.6 LSB (fail) and +-14.4 LSB (code 14) together, and all four groups at +-60 and +-100 mV | 2 |
| Random offsets from -18 to +18 LSB at random steps from 0.5 to 5 mV, fixed seed | 20 |
| A new start 2, 6 and 10 cycles after the first, with new offsets | 3 |
| Reset between clock edges in the middle of a search, then a full search | 1 |

It also checks that trim follows fuse under and after reset, that trim keeps the found codes when fuse changes in the done state, and that every output takes its reset value at once when rst_n falls between clock edges.

benches/logic/trim_ctrl_reset_tb.sv drives the controller alone. It holds start, sa_pol and fuse unknown from time 0 and asserts reset, then gives fuse known levels, releases reset with start low and sa_pol still unknown (the macro's dout is unknown until its first read), and finally cuts a search with a reset between clock edges while start and sa_pol go unknown again. At each of 13 points it counts the output bits that are x or z and checks their reset values. trim is counted only once fuse is known, because in normal mode it follows fuse. rst_n itself starts unknown and then falls, since a level held low from time 0 gives the flops no event in simulation.

A planted fault (tests/faults/trim_ctrl_lsb_first.patch) tries the magnitude bits from the LSB up. On a clone of commit 578200d with the patch applied (`patch -p1`), `python3 -m measure.logic` gave failures = 245 in 1476 checks, and 0 without the patch.

## Results

`signoff sim signoff/parvis.toml logic --corner tt` on commit 578200d, RTL around the model:

| Figure | Value |
|---|---|
| failures | 0 |
| checks | 1476 (1463 in the model testbench, 13 in the reset test) |
| unknown_outputs | 0 |
| CPU time | 1.7 s (user and system, the whole command) |

The flow script (`python3 -m measure.flow`) runs the stock OpenROAD flow from FLOW_HOME with flow/trim_ctrl/config.mk and flow/trim_ctrl/constraint.sdc. The work goes under the run's own folder (WORK_HOME), and the flow gets two cores. Synthesis uses SYNTH_ARGS = -noabc, and the flow repairs and times two corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), with a 5% derate early and late. The script reads the routing violations from the detailed router's metrics (5_2_route.json) and the worst setup and hold slack from the final report's metrics (6_report.json). It then opens the final database with the same two Liberty files in an OpenROAD session of its own, reports the worst slack of each kind at each corner, and fails unless their worst agrees with the flow's within 2 ps.

`signoff sim signoff/parvis.toml flow --corner tt` on commit 61501dc, routed layout with parasitics from the flow's OpenRCX extraction (one RC model for both corners):

| Figure | Value |
|---|---|
| Routing violations | 0 (after the router's fourth iteration) |
| Setup slack, slow / fast | 10.30 / 11.32 ns |
| Hold slack, slow / fast | 0.363 / 0.105 ns |
| Standard cells | 304, of which 30 flops, 122 gates, 12 inverters, 60 timing-repair buffers, 8 clock-tree cells and 72 tap cells (537 fill cells besides) |
| Cell area | 2536 um2 in a core of 5540 um2 (46% utilisation) |
| CPU time | 96 s (cpu_s, the flow and the corner session), in 80 s of wall time. Three earlier runs of the same logic (commits 35e614c, 2e2811c and 9c997e5) gave the same figures in 132, 112 and 94 s |

The worst setup path is fuse to trim at the slow corner (4 ns in, 4 ns out, through the normal-mode multiplexer). The worst hold path is start into a fail flop at the fast corner, which the flow repairs to its hold margin of 0.1 ns. The timing-repair buffers are the flow's buffers on 26 inputs and 26 outputs, 6 added in placement for fanout and 2 for hold.
