# Co-simulation of the trim controller

The cosim bench runs the trim controller's RTL (rtl/trim_ctrl.sv) in Icarus Verilog inside ngspice, through the d_cosim code model with simulation="ivlng", and lets it trim the extracted colcore of one column group. The code that the RTL ends with is compared with the code that the trim bench's own search finds on the same mismatch sample. The model and the logic bench check the RTL against the model's sense decision, and the trim bench checks the drawn amplifier against a Python search, so each would pass on its own if the RTL and the amplifier disagreed on which side a sign puts the fingers. Here the RTL reads the drawn amplifier directly.

## Wiring

benches/cosim/cosim_top.sv is the top module that ivlng loads. It holds trim_ctrl with group 0 on colcore, sa_pol[3:1] and fuse tied low, and brings out tm, trim[4:0] as code[4:0], done and fail[0]. ivlng maps the top module's inputs, then its outputs, in declaration order and MSB first onto the d_cosim ports, and a test holds the deck's port lists to that order. `python3 -m measure.cosim` compiles the two files with `iverilog -g2012 -s cosim_top` into trim_ctrl.vvp in the run folder. A compile error ends the run with exit 1.

The analog side is the trim bench's deck (measure/trim.py) with eight of its sources taken out: vt0 to vt4 and vtm, which held the code and tm, and vpreb and vsae, which gave one trial's edges. Everything else stays, in its order: colcore extracted, outlatch, 16 bit cells, the wire estimates, the split device (off) and ctrl's own drivers.

| RTL pin | Connection |
|---|---|
| clk | 1.8 V pulse, 20 ns period and 100 ps edges, through an adc_bridge at 0.9 V |
| rst_n | low until 10 ns, through the same bridge |
| start | high from 10 to 30 ns, so the edge at 20 ns takes it |
| sa_pol[0] | outlatch q through the same bridge |
| tm, trim[4:0] | complemented at a dac_bridge (0 to 1.8 V, 100 ps edges), then the trim bench's ctrl_inv drivers onto colcore's tm and t4..t0 |
| done, fail[0] | dac_bridge onto 1 Mohm, for the measures |

The adc_bridge has one threshold (in_low = in_high = vdd/2), so the clock never passes through an unknown state that Icarus would count as a second rising edge. Its default delay of 1 ns is set to 1 ps, because 1 ns would put the controller's edge after the precharge release. d_cosim gives the RTL's outputs 200 ps of delay, about a flop's clock to output.

Every rising clock edge starts a test-mode read with the trim bench's timing from its edge:

| Time after the edge | Event |
|---|---|
| 0.05 ns | clk crosses 0.9 V, the RTL samples sa_pol[0] |
| 0.25 ns | tm and the code change, reaching colcore through the bridges and ctrl_inv about 0.1 ns later |
| 1.0 to 1.1 ns | preb_in falls, preb_driver releases the precharge |
| 2.1 to 2.2 ns | sae_in falls, sae_driver fires the amplifier |
| 10 ns | the precharge comes back |
| 11 ns | sae falls, outlatch holds q until the next read |

The controller spends two cycles a trial. The read of the first cycle sees the new code arrive during its precharge and is not used, and the read of the second is sampled at the edge that follows. In a rerun of sample 1 with its waveforms saved (the run's deck in ngspice outside signoff, with signoff's start-up file), the data lines differed by -7.9 to +1.3 mV at sae in the first reads of the four magnitude trials, against -1.86 to -1.93 mV in the five reads that were judged, so the settling cycle is needed.

The transient (tran 20p, at most 31.5 periods) stops through `stop when` once a slow copy of done (2 ns edges) reaches 0.95 vdd, about 2 ns after done. The RTL's code is then read from colcore's t0..t4, each of which must sit within 10% of a rail, and the cycles to done come from done's 0.9 V crossing. A run whose done never rises reaches the end of the transient, its done measure fails, and the bench exits 1. eprint lists the clock, sa_pol[0], tm, the code and done at every event, from which the bench takes the code and the polarity of each read that the RTL judged (one at each edge that changed its outputs). The trim bench's search records the same for its trials, and both lists go to trials.txt in the run folder.

## The same draw

The trim bench's search (`search` and `Bench.polarity`, imported from measure.trim) runs on the trim bench's own deck in one ngspice session, then the transient runs on the derived deck in a second ngspice. Both include the same header, with the sample's seed, and the derived deck keeps every kit device of the trim deck in the same order (a test checks the order), while the sources and XSPICE elements draw nothing. Each run prints delvto, the mismatch shift of threshold, of 68 devices from both processes: every device of colcore whose gate is dl or dlb (the input pair and the trim fingers) and every device of outlatch, which is the last instance of the deck. Any difference ends the run with exit 1. The first input device is printed from both sides (probe_delvto_search_mv and probe_delvto_cosim_mv).

## Figures

| Figure | Meaning |
|---|---|
| codes_differ | 1 when the RTL's code differs from the search's, judged by the cosim_codes row at most 0 over 4 samples at tt |
| rtl_code, search_code, code_difference | Signed codes and their difference (RTL minus search) |
| first_trial_apart | First trial in which the code tried or the polarity read differs (0 when none) |
| rtl_fail | fail[0] at done |
| cycles_to_done | Cycles from the start edge to the edge that raised done |
| draws_compared | Devices whose delvto was compared |
| search_iterations, cosim_iterations | Transient iterations of the search session and of the co-simulation (`rusage`, `.options acct`) |
| search_cpu_s, cosim_cpu_s, cpu_s | CPU seconds of the ngspice and iverilog processes |

## Results

With the trim bench's polarity trial made of two reads 20 ns apart, judged on the second as the controller reads (`signoff sim signoff/parvis.toml cosim --corner tt --samples 4 -j 4` on the working tree of this change, colcore extracted), both searches end at the same code on every sample:

| Sample | Search code | RTL code | First trial apart | Cycles to done | Search iterations | Co-simulation iterations | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +4 | +4 | 0 | 10 | 19,842 | 33,903 | 53.5 |
| 2 | -1 | -1 | 0 | 10 | 18,677 | 33,896 | 52.2 |
| 3 | +2 | +2 | 0 | 10 | 18,549 | 34,038 | 52.3 |
| 4 | +1 | +1 | 0 | 10 | 19,357 | 33,777 | 52.2 |

The search's iterations grew about fourfold with the longer polarity trials, and the run's CPU time by about 5 s.

### Before the change

From `make netlists layout` and `signoff sim signoff/parvis.toml cosim --corner tt --samples 4 -j 2` on commit 5b09375, whose rtl/trim_ctrl.sv is that of logic commit 9c997e5. Earlier runs of commits 252139b and a6259e0 (in clones with that file put in) and of b390be2 gave the same codes and iteration counts. colcore is the drawn core extracted with capacitance only, and outlatch and the bit cells are schematics.

| Sample | Search code | RTL code | First trial apart | Cycles to done | Search iterations | Co-simulation iterations | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | +3 | +4 | 3 | 10 | 4,507 | 33,903 | 51.4 |
| 2 | -1 | -1 | 0 | 10 | 4,527 | 33,896 | 55.2 |
| 3 | +2 | +2 | 0 | 10 | 4,519 | 34,038 | 47.1 |
| 4 | +1 | +1 | 0 | 10 | 4,514 | 33,777 | 48.1 |

Three of the four samples agree, trial for trial. Sample 1 misses the row:

| Trial | Search (code: polarity) | RTL (code: polarity) |
|---|---|---|
| 1 | +0: 0 | +0: 0 |
| 2 | +8: 1 | +8: 1 |
| 3 | +4: 1 | +4: 0 |
| 4 | +2: 0 | +6: 1 |
| 5 | +3: 0 | +5: 1 |

Both take sign 0 and drop +8, and they part at +4, where the sample's offset lies at 3.51 codes against the boundary at 3.5. The co-simulation resolves that read more slowly than any other (outp and outn 0.9 V apart 1.64 ns after sae, against 1.10 to 1.30 ns), and the trim bench's trial at +4 takes 1.50 ns. The trim bench's own deck for sample 1, run with three reads at +4 in a row, reads 1 on the first and 0 on the second and third, so a read that follows a read (as the controller reads) turns the other way from the trim bench's single read out of an operating point. The amplifier's tail starts a read at 1.37 V out of the operating point but at 1.18 V after a read 20 ns earlier, which is worth about 1 mV of offset in a read with the lines held by the split device. The difference is one of rounding at a boundary and not of sign or bit order (failure note "Co-simulation: one code apart on a sample at a rounding boundary"). The row was listed in signoff/pending with this sample until the trim bench's polarity trial changed.

On colcore's schematic (`signoff sim signoff/parvis.toml cosim --corner tt --samples 2 -j 2 --schematic` on commit 1b2f0e9) sample 1 parts the same way, at -4, where the search reads 1 and ends at -4 while the RTL reads 0 and ends at -3. Sample 2 agrees at +2. The history moves a read by about 1 mV against a step of about 2.7 mV a code, so we expect roughly one sample in three to part from the trim bench's search by one code in this way.

A copy of the RTL with the sign bit of trim inverted, which puts the fingers on the other side from the one its search assumes, was run the same way on samples 1 and 2 (`--samples 2 -j 1`, in a clone of commit 252139b with that copy of logic commit 9c997e5's file). It ends at -15 against +3 and at +15 against -1, with fail raised, and parts from the search at the first magnitude trial. An RTL with a syntax error and one whose done never rises both end the bench with exit 1 (`--samples 0`, in copies of the same clone with those edits).

A run takes 47 to 55 CPU seconds on this machine (42 to 44 in the run of b390be2), 7 to 9 of them for the search (5 trials) and 40 to 47 for the co-simulation, which covers 11 cycles (220 ns) in about 34,000 iterations and 11,600 timepoints. ngspice lowers trtol to 1 in any deck with XSPICE devices, which the co-simulation cannot avoid, while the trim bench runs at the default.
