# Run times

The CI run of commit aa57940 (`.ci/run` on a clean clone, empty HOME, 8 cores and 23 GB) took 49.6 minutes (2,973 s) from start to end and ended green. The configurations ran side by side: `signoff run signoff/parvis.toml -j 6` took 2,025 s in its spec check and 938 s in its faults check (the qcrit, logic and two model faults) and ended SIGNOFF OPEN, and `signoff run signoff/colcore.toml -j 2` ended SIGNOFF PASS. The tests took a second. Every value in its values.csv equals that of the CI runs of 5a46bbe and 6d89dd0, whose circuit and benches are the same (the later commits add k to the model bench's output, tidy the code that prints it, tighten a test and change documents). Those runs took 48.2 minutes (spec 1,937 s, faults 942 s) and 47.4 minutes (spec 1,942 s, faults 891 s), so the runs of the same commit differ by about 5% on this machine.

The table below is the output of `python3 -m measure.runtime build/signoff/parvis` on the folder of the run of aa57940. Each run is one process on one core (the flow takes two), and its time is the wall time from the command file that started it to the last file it wrote, so it stands for the run's CPU time where the run had a core to itself. The fault reruns and colcore's configuration are not in the table.

| Bench | Runs | Total (min) | Longest run (min) | Plan's budget a run (min) |
|---|---|---|---|---|
| cosim | 4 | 2.3 | 0.61 | none |
| flow | 1 | 1.4 | 1.38 | none |
| logic | 1 | 0.0 | 0.01 | none |
| march | 1 | 28.4 | 28.41 | 22.00 |
| model | 5 | 17.5 | 3.82 | none |
| power | 1 | 4.3 | 4.35 | 2.00 |
| qcrit | 1 | 0.1 | 0.09 | 2.00 |
| rw | 11 | 31.4 | 3.40 | 2.00 |
| snm | 320 | 3.7 | 0.02 | 0.08 |
| split | 32 | 11.7 | 0.47 | none |
| standby | 1 | 2.0 | 2.00 | 1.00 |
| trim | 80 | 87.4 | 2.48 | 0.67 |
| write | 32 | 11.0 | 0.43 | none |
| all | 490 | 201.3 | | |

The same command on each fault's run folder gives 28.7 and 27.5 minutes for the model bench's five corners under the two model faults, and 0.1 for the qcrit fault; colcore's configuration took 2.9. The ten faulted model runs ran at once on the six cores left to the macro, so their wall time overstates their CPU time: the model bench's own count of its children's CPU (cpu_s) adds up to 31.0 minutes for the ten. The whole run therefore took about 235 CPU minutes (201.3 + 31.0 + 0.1 + 2.9), or 260.5 if the faulted model runs are counted by their wall time. The runs of 5a46bbe and 6d89dd0 gave 226 and 225 CPU minutes (250.6 and 249.5) in the same way. The run of aa57940 is within the 50 minutes of a landing by 0.4 minutes, so the margin for run-to-run spread is small; the march, at 28.4 minutes, is the longest run and the spec check's last to finish.

Against the CI run of 21b9f12 (78.5 minutes, 385 CPU minutes on this machine): trim went from 195 to 87.4 minutes (88.9 and 82.3 in the runs of 5a46bbe and 6d89dd0) (a 50 ps step, brackets set on the lines from the last fit, and the raw offset at every condition on four samples a corner only), split from 28 to 11.7 (the shorter deck below), and rw from 44 to 31.4 (one idle cycle, and the spread between runs). The march is unchanged at 26.6 to 28.4 minutes and is now the longest single run and the spec check's last to finish. The second model fault added about 15 CPU minutes and ran beside the first.

The plan's budgets for cosim, logic, flow and model are from its verification table. measure/runtime.py prints "none" for them, because its budget list predates those benches.

The CI run of the commit before it, ef2a5b0, whose trim bench judged each polarity trial on a single read from rest, took 40 minutes and 185 CPU minutes, with trim at 78.8 minutes. The two reads of each polarity trial cost trim 25 minutes more (32%) and cosim, whose search is the trim bench's, 1.1 minutes more. The other benches, whose decks did not change, took from 2% less (rw) to 16% more (write) than in that run, which is the spread between runs.

## Later runs of the same circuit

Two later CI runs, of commits 1bd37de and 54636ab (`.ci/run` on a clean clone, empty HOME, CI=true, 8 cores and 23 GB), changed only documents and a comment against aa57940. Both ended green with SIGNOFF OPEN on the same two pending rows, but took 78.7 minutes (336 CPU minutes by `time`) and 92.5 minutes (425 CPU minutes), over the 60 minutes that a CI run is allowed. Their two values.csv are byte for byte the same, and offset_trimmed (5.5472 mV) and supply_current (163.19 uA) are those of the run of aa57940, so the decks did the same work, and the longer times come from the machine. Whether it was slower or shared was not measured (no iteration counts were taken). The table below is `python3 -m measure.runtime build/signoff/parvis` on each run's folder, in minutes.

| Bench | aa57940 | 1bd37de | 54636ab |
|---|---|---|---|
| cosim | 2.3 | 2.5 | 3.3 |
| flow | 1.4 | 1.5 | 1.8 |
| logic | 0.0 | 0.0 | 0.0 |
| march | 28.4 | 40.2 | 50.3 |
| model | 17.5 | 22.6 | 31.7 |
| power | 4.3 | 5.0 | 9.9 |
| qcrit | 0.1 | 0.1 | 0.1 |
| rw | 31.4 | 45.5 | 51.8 |
| snm | 3.7 | 4.5 | 5.3 |
| split | 11.7 | 15.5 | 16.3 |
| standby | 2.0 | 3.1 | 6.7 |
| trim | 87.4 | 115.7 | 169.6 |
| write | 11.0 | 11.7 | 12.5 |
| all | 201.3 | 268.0 | 359.3 |

The spec check took 2,704 and 3,617 s and the faults check 2,006 and 1,918 s. At 1.8 times the wall time of aa57940 the run of 54636ab is near the 2 times that machines may differ by, so the run is not inside 60 minutes on every machine, and the march and trim benches are where it must be cut.

## Against the plan

The plan budgets 250 CPU minutes in all and no single run over 25 minutes, so that a machine twice as slow still lands in about 90 minutes. The CI run of aa57940 took about 235 CPU minutes and the march 28.4 minutes. The total is inside the budget, and the march is 3.4 minutes over its 25. The CI run of 8b5507c, with an earlier trim bench and amplifier, took 214 CPU minutes and the march 26.3.

- The circuit benches (all but cosim, flow, logic and model) took 290 CPU minutes in the CI run of 0a9572d, with the march at 31.1 minutes, and 167 in the CI run of ef2a5b0, on the same kind of machine. About 86 of the 124 minutes saved are the write bench's (its largest step, below). The rest is the spread between runs and machines that the plan allows for: march, rw, trim and split each took 15 to 30% less for the same decks.
- The march is the longest single run, and the wall time of the whole run follows it. Every kit transistor instance carries its own model (about 0.9 MB each), so a whole-macro run holds 3.2 GB and is bound by memory traffic. The march's iterations were cut by 17%, short of the 40% that the second round of the design review asked for (below).
- Memory also limits how many whole-macro runs can share the machine. .ci/run gives signoff one job for each 3 GB above 4 GB, which is 6 here, and 2 more to colcore's configuration. With 8 whole-macro jobs, runs were killed by the kernel for lack of memory.
- trim takes up to 2.5 minutes a run against 40 s, about 100 trials on a sample with the step figures and 44 without, five of them polarity trials of two reads.
- The model's planted fault reruns its bench at five corners, and the logic fault reruns the logic bench, inside the 517 s of the faults check.
- The model's second planted fault (sense delay started from go) reruns the bench at five corners too, about 15 CPU minutes more, beside the first (CI run of 5a46bbe, above).

An earlier CI run, of commit 821425f before colcore was drawn, took 65 minutes and 386 CPU minutes, with the march at 59 minutes. Its march ran 187 cycles with tolerances that were later changed.

## The march's iterations

Run times move with the machine and its load, so the march is tuned on the number of transient iterations that ngspice reports with `.options acct` and `rusage all`, which is the same on every machine. The march deck of commit bfa57e3, on its own circuit, took 177,218. The current deck, on the current circuit, takes 146,716, which is 17% fewer. Both were run at tt outside signoff, with `.options acct` added to the deck, on this machine beside one other whole-macro run.

| March | Cycles | Bits | Transient iterations | Accepted / rejected timepoints | Analysis (s) |
|---|---|---|---|---|---|
| commit bfa57e3 | 187 | 408 | 177,218 | 30,743 / 8,322 | 1,635 |
| now | 175 | 360 | 146,716 (-17%) | 25,933 / 7,805 | 1,513 |

Three changes cut the count. The march reads only the words that tell each address bit apart after the inverses (rows 1, 2, 4 and 8, and columns 1 and 2), which leaves 175 cycles and 360 bits against the locked 336. Inputs change at the falling clock edge, where the clock already has its breakpoints. The march and rw decks end the Newton loop at 0.1 mV (vntol) and 100 pA (abstol), which matters only near 0 V and on off devices.

We compared the settings on a 16-cycle run of the whole macro at tt (four writes, four reads, three inverse writes and their reads, on the current circuit). Each figure below is the worst change of any timed edge against the first row, over all cycles.

| Inputs | Options | Transient iterations | Worst delay change |
|---|---|---|---|
| 8 ns before the rising edge | gear, bypass | 13,949 | reference |
| at the falling edge | gear, bypass | 13,573 (-2.7%) | 0.90% |
| at the falling edge | gear, bypass, vntol 1e-4, abstol 1e-10 | 12,887 (-7.6%) | 0.92% |
| at the falling edge | the same with abstol 1e-9 | 12,791 (-8.3%) | 0.92% |
| at the falling edge | the same with trtol 10 | 11,735 (-15.9%) | 2.97% (replica, falling) |
| at the falling edge | trap, bypass | 9,511 (-31.8%) | 13.3% (dout), and RD did not reach half of vdd on one read |

The third row is what the decks use. Its delays against the reference, from the clock's 50% crossing to each signal's, as the mean over the cycles that have the edge:

| Edge | Cycles | Reference (ns) | Now (ns) | Worst change |
|---|---|---|---|---|
| clki to cdly (replica), rising | 14 | 1.091 | 1.091 | -0.31% |
| clki to cdly (replica), falling | 14 | 1.043 | 1.049 | +0.92% |
| preb rise | 14 | 0.469 | 0.469 | +0.55% |
| rden rise | 14 | 1.679 | 1.679 | -0.24% |
| RD rise | 14 | 1.821 | 1.821 | -0.26% |
| RD fall | 14 | 2.262 | 2.261 | -0.50% |
| WR rise | 7 | 1.959 | 1.959 | +0.09% |
| WR fall | 7 | 2.483 | 2.483 | -0.15% |
| sae rise | 7 | 1.987 | 1.987 | +0.45% |
| dout (access) | 18 bits | 2.419 | 2.420 | +0.49% |

The same tolerances on a chain of eight delay lines at ss (the check of the failure note on loose tolerances) give 3.279 and 3.191 ns against 3.279 and 3.185 ns with the defaults, and 3.016 and 2.918 ns with a 5 ps step and reltol 1e-4.

Trapezoidal integration and a larger trtol take far fewer steps but move the delays, so they are not used. The cut of 40% that the second round of the design review asked for is not reached. Per cycle the march went from 948 to 838 iterations (12%), and the shorter pattern gives the rest. The steps are set by the fast edges during each access, and the options that lengthen them are the ones that move the timing. Both march runs read every bit correctly (0 errors in 408 and in 360 bits).

### Tolerance trials on the present circuit

With the march still short of the 40% cut, we tried the remaining transient options on the same 16-cycle run, on the circuit of commit 333a78f with colcore's schematic, at tt, outside signoff. The reference is gear with bypass and default tolerances. Each row adds its option to the decks' present line (vntol 1e-4, abstol 1e-10). The worst change is that of any timed edge against the reference, over all cycles.

| Options | Transient iterations | Worst delay change |
|---|---|---|
| gear, bypass (reference) | 15,079 | |
| the decks' line | 13,935 (-7.6%) | 2.24% (one dout edge) |
| and maxord 3 | 14,340 (-4.9%) | 1.66% (dout) |
| and itl4 30 | 13,935 (-7.6%) | 2.24% (dout) |
| and a 4 ns largest step | 13,996 (-7.2%) | 2.24% (dout) |
| and trtol 8 | 13,614 (-9.7%) | 2.91% (dout) |
| and reltol 2e-3 | 10,325 (-31.5%) | RD did not open in one of 14 cycles, five dout edges missed |
| and chgtol 2e-14 | 10,905 (-27.7%) | RD did not open in 4 of 14 cycles |
| and chgtol 3e-14 | 9,521 (-36.9%) | RD did not open in 7 of 14 cycles, sae 16% early |
| and chgtol 1e-13 | 5,114 (-66.1%) | RD did not open in any cycle |

An itl4 of 30 leaves the count unchanged, so no timepoint was rejected for reaching the Newton limit, and the rejected ones (about 23%) were rejected on truncation error. The options that take larger steps all lose the short read pulse on RD before they save 40%, so the cut has to come from the circuit's own activity rather than from the solver. Most timepoints fall in two windows of each cycle, 2.5 ns after the falling clock edge (about 53 a cycle, the delay lines resetting one after another) and 3.5 ns after the rising edge (about 78 a cycle). Delay lines that reset at once on the falling edge would fold the first window into the flops' own activity. That is a change to the control block, and it was not made.

## The write bench's step

ngspice limits the transient step to tstep when no tmax is given and tstep is under a fiftieth of the run, so the write deck's `tran 10p 112n` took every step at 10 ps or less through the whole 112 ns, most of it spent on the slow ramp of the static margin. With a tmax of 0.2 ns the steps are set by the truncation error instead. We ran both on samples 1 and 2 at sf with `rusage all` after the transient (`signoff sim signoff/parvis.toml write --corner sf --samples 2`, on commit 13362c5 with the deck edited, colcore extracted).

| Deck | Transient iterations | Timepoints | Analysis (s) | spare_pct, samples 1 and 2 | static_margin_mv, samples 1 and 2 |
|---|---|---|---|---|---|
| `tran 10p 112n` | 23,801 and 24,185 | 11,232 | 174.6 and 174.1 | 74.14 and 75.60 | 599.2 and 585.8 |
| `tran 10p 112n 0 0.2n` | 2,194 and 2,062 | 680 | 23.6 and 21.4 | 74.08 and 74.94 | 600.2 and 588.7 |

The iterations fall by 91%. Over samples 1 to 4 (from a second run of four samples) the spare moves by at most 0.9 points and the margin by 1.0 to 3.2 mV, against rows of 30% and 100 mV. A tmax of 0.5 ns gave the same spare, but margins 4.6 to 7.2 mV above the 10 ps deck's, so 0.2 ns is kept.

## The split and rw benches' iterations

The split deck used to run `tran 10p 9n` with its clock edge at 3 ns. With no largest step given, ngspice held every step to the 10 ps tstep, as in the write deck, and a third of the run came before the clock edge, where the operating point already holds every node. The clock edge now comes at 0.5 ns, and the deck runs `tran 10p 6.5n 0 15p`. dout is still read 5.8 ns after the clock edge, so a wrong read has as long to show as before. rw now starts from one idle cycle instead of two. The supply ramp ends at 5 ns and the first clock edge is at 10 ns, so one idle edge is enough for every flop to hold a level before the first write. The rw and march decks now print ngspice's counts with `rusage all` after the transient, so every run's log holds its iterations. The split deck prints them too.

The figures below are from `signoff sim signoff/parvis.toml split --corner sf --at temp=-40 --samples 2 -j 2` and `signoff sim signoff/parvis.toml rw --corner tt` (27, -40 and 125 C). "Before" is commit 21b9f12 with `rusage all` added after the transient, and "after" is commit 882de8b. Every run simulated colcore drawn and extracted, and the rest of the macro from the schematic, on this machine beside other runs.

| Deck | Run | Transient iterations before | After | Figures before | Figures after |
|---|---|---|---|---|---|
| split | sf, -40 C, sample 1 | 2,498 (914 timepoints) | 1,444 (-42%, 448 timepoints) | split 875.94 mV, sae 2.5784 ns, read right | split 880.43 mV, sae 2.5873 ns, read right |
| split | sf, -40 C, sample 2 | 2,494 | 1,424 (-43%) | split 726.67 mV, sae 2.5800 ns, read right | split 729.18 mV, sae 2.5885 ns, read right |
| split | ss, -40 C, sample 1 | 2,473 | 1,421 (-43%) | split 630.63 mV, sae 2.8495 ns, read right | split 634.78 mV, sae 2.8585 ns, read right |
| split | ss, -40 C, sample 2 | 2,550 | 1,463 (-43%) | split 486.06 mV, sae 2.8471 ns, read right | split 489.89 mV, sae 2.8560 ns, read right |
| rw | tt, 27 C | 14,535 (3,144 timepoints) | 13,947 (-4.0%, 3,019 timepoints) | 0 of 28 bits wrong, access 3.3509 ns, split 195.46 mV, swing 320.74 mV, test mode 0.047% | the same to the digits shown |
| rw | tt, -40 C | 15,967 | 15,424 (-3.4%) | 0 of 28, access 3.1632 ns, split 202.52 mV, swing 352.02 mV, test mode 0.040% | the same to the digits shown |
| rw | tt, 125 C | 13,522 | 12,781 (-5.5%) | 0 of 28, access 3.6437 ns, split 169.61 mV, swing 299.95 mV, test mode 0.053% | 0 of 28, access 3.6389 ns (-0.13%), split 169.61 mV, swing 299.95 mV, test mode 0.053% |

The split moves up by 2.5 to 4.5 mV, away from its limit, and the sae delay by 0.31 to 0.35%. The ss rows come from the same command at `--corner ss`. In the old split run of sample 1 at sf, reading the netlist and finding the operating point took 18 s of its 37 s. Neither changed, so a split run's time falls by less than its iterations.

The rw sae delays of the last read and of the test-mode read are unchanged at all three temperatures. The new rw deck was also run at sf (`signoff sim signoff/parvis.toml rw --corner sf -j 2`, -40 and 125 C) and read 0 of 28 bits wrong, with at most 4.33 ns access, in 17,339 and 12,516 iterations. The old deck was not run at sf.

We chose the split's step on sample 1, with copies of signoff's deck run outside signoff with signoff's start-up file (the last two rows are `signoff sim` runs). The reference is the old deck with a 2.5 ps step. Moving the clock edge alone leaves every figure unchanged, which shows that the nodes do not move before it. bl0 falls about 2.5 mV a ps as sae rises, so the split follows any change of sae's timing.

| Split deck, sf, -40 C, sample 1 | Transient iterations | Split (mV) | sae delay (ns) |
|---|---|---|---|
| clock at 3 ns, 2.5 ps step (reference) | 9,092 | 872.48 | 2.5715 |
| clock at 3 ns, 10 ps step (the old deck) | 2,498 | 875.94 | 2.5784 |
| clock at 1 ns, 10 ps step | 2,098 | 875.94 | 2.5784 |
| clock at 1 ns, 15 ps step | 1,510 | 880.43 | 2.5873 |
| clock at 1 ns, 15 ps step, bypass, vntol 1e-4, abstol 1e-10 | 1,398 | 883.12 | 2.5881 |
| clock at 1 ns, 20 ps step | 1,200 | 885.99 | 2.5987 |
| clock at 1 ns, 20 ps step, bypass, vntol 1e-4, abstol 1e-10 | 1,123 | 886.27 | 2.5987 |
| clock at 0.5 ns, 15 ps step (the new deck) | 1,444 | 880.43 | 2.5873 |
| clock at 0.5 ns, 15 ps step, bypass, vntol 1e-4, abstol 1e-10 | 1,335 | 883.12 | 2.5881 |

A 20 ps step moves the split by 10 mV and sae by 0.8%, so 15 ps is kept. The options of the march and rw decks save a further 7% at 15 ps, but they move the split by another 2.7 mV (7.2 and 6.0 mV on samples 1 and 2 in all), so the split deck does without them. A largest step of 0.2 ns, as in the write deck, left only 122 timepoints and moved sae by up to 6% (old clock edge, both samples).

rw gains little more from its deck. Its step limit is already 1 ns, and a 4 ns limit took more iterations on the march (above). Every saved vector is read by a measure, and the test-mode check runs to 0.5 ns before the end. In a copy of the tt deck with its timepoints written out, about 87% of the accepted timepoints fall within 3 ns of each falling clock edge (the delay lines resetting) and 4 ns of each rising one (the access), so the cost is the accesses themselves. That copy ran without signoff's start-up file, so only its proportions are quoted.

The march was not changed and not rerun. It already starts from one idle cycle, runs with a 1 ns step limit and the same options as rw, and writes every word before reading it, so no change above carries over. Its deck gained only the `rusage all` line.

## Model bench

The model bench was run outside CI, once at each corner with `signoff sim signoff/parvis.toml model --corner CORNER` on commit 5d5603c (ss on ce12655), one run at a time on this machine beside other runs. A run took 156 to 263 CPU seconds, 263 at ss. The run times, iteration counts and their split between the block runs and the macro are in the model document, under Cost. At five corners and five more under the planted fault, we expected about 35 CPU minutes in a CI run. In the CI run of ef2a5b0 the five clean runs took 14.4 minutes (131 to 213 CPU s each by the bench's own count), and the faults check with the model's five reruns took 517 s of wall time (14.6 minutes and 543 s in that of 8b5507c).
