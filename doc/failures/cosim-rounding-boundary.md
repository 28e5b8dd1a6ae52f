# Co-simulation: one code apart on a sample at a rounding boundary

## Symptom

On mismatch sample 1 at tt the controller's RTL, reading colcore through d_cosim, ends at code +4 while the trim bench's search on the same draw ends at +3, so the cosim_codes row misses (codes_differ = 1). Samples 2 to 4 agree. The two searches take the same sign and the same first two trials (0 at code 0, 1 at +8). At +4 the search reads 1 and drops the bit, while the RTL reads 0 and keeps it, and from there they try different codes.

## Cause

Sample 1 sits on the boundary between codes +3 and +4. The trim bench on the same sample (`signoff sim signoff/parvis.toml trim --corner tt`, commit 2f08047, sample 1, whose deck and seed are those of the co-simulation's search) gives a raw offset of 9.50 mV and a residual of 1.38 mV at code +3 with a step of about 2.7 mV a code, which puts the offset at 3.51 codes against the 3.5 at which the search rounds up. The trial at +4 therefore compares the amplifier against almost nothing, and both simulations resolve it slowly. In a rerun of the sample 1 co-simulation deck with its waveforms saved (ngspice outside signoff, with signoff's start-up file), outp and outn of the read judged at +4 took 1.64 ns after sae to come 0.9 V apart, against 1.10 to 1.30 ns for every other read of the co-simulation. The trim bench's trial at +4, rerun the same way, took 1.50 ns. The data lines differed by -1.88 mV at sae in the co-simulation and by -2.08 mV in the trim trial.

The two trials are not the same simulation. The trim bench starts each trial from an operating point with the code in place, while the co-simulation's judged read follows 100 ns of earlier reads and a read at the same code in the cycle before. We reran the trial at +4 in a session on the trim bench's own sample 1 deck, once as the trim bench runs it and once with the preb and sae sources altered to give three reads 20 ns apart at the same code. The single trial reads 1, as in the search. In the run of three the first read gives 1 and the second and third give 0, as in the co-simulation, with outp and outn still only 4.6 and 1.7 mV apart 1.2 ns after sae. At this boundary a read that follows a read decides the other way from a read out of rest, so the co-simulation shows what the controller sees in a run of reads, and the trim bench's single trial from an operating point is the one that differs. ngspice also lowers trtol to 1 in any deck that holds XSPICE devices, but the single trial with `option trtol=1` still reads 1.

The read out of rest differs because of the amplifier's tail. At the operating point the tail node and the inner nodes of the fingers sit at 1.37 V (1.36 to 1.40 V), charged up through the input pair. A read pulls them to ground, and in the 11 ns of reset before the next read they only come back to 1.18 V (1.18 to 1.22 V), because the input pair that recharges them from dp and dn runs in subthreshold as they rise. The data lines (1.8156 and 1.8155 V before release) and dp (1.8000 and 1.7998 V) start both reads alike. These levels come from the same kind of session on the sample 1 deck, at 2.0 ns (just before sae) in the first read and 20 ns later in the second. With the split device holding the lines (the force of a trim bench read) the threshold at +4 in test mode moves from -1.45 mV in a single read to -0.49 mV in the second of two reads, so the history is worth about 1 mV of offset, about a third of a code. That is a measure under force and not of the floating lines of a polarity trial, but it shows that any offset taken from a single read out of an operating point can be about 1 mV away from what the amplifier shows in a run of reads at 50 MHz. This applies to the trim bench's read offsets too. Bisected as the trim bench does (to 0.25 mV, read mode, 1.8 V and 27 C, sample 1), the offset at code 0 is 9.625 mV in a single read and 11.000 mV in the second of two, and at code +3 it is 1.525 and 1.150 mV. The history thus moves the raw offset by +1.4 mV and the residual at +3 by -0.4 mV, and the step per code grows from 2.70 to 3.28 mV. These were not run on other samples or corners.

## Fix

The trim bench's polarity trial is now two test-mode reads at the trial code, 20 ns apart, judged on the second, as the controller reads. The read offsets that the bench bisects stay single reads from rest. With this change `signoff sim signoff/parvis.toml cosim --corner tt --samples 4` gave the same code from both searches on all four samples (sample 1 at +4), with 68 devices' draws compared. The trim bench on tt samples 1 to 4 (`signoff sim signoff/parvis.toml trim --corner tt --samples 4`) found the same codes as before on samples 2 to 4, and +4 on sample 1, whose residual from rest is then -5.44 mV at 1.8 V and 27 C and -7.04 mV at 1.98 V and -40 C, against +1.38 and 3.35 mV at code +3. The step from code +3 to +4 on that sample is 6.8 mV against an average of about 4.1 mV a code, so the code that the controller finds in a run of reads can leave more than 5 mV where a search from rest would not. That figure belongs to the trimmed offset row, which is already pending. The bench still prints first_trial_apart and writes both trial lists to trials.txt, so a sign or bit-order error can be told from a miss at a boundary.

The CI run of 8b5507c ran every corner with the new polarity trial. The cosim row holds on all four samples, and the trimmed offset row misses on 15 of 80 samples (4, 2, 1, 6 and 2 at tt, ss, ff, sf and fs), worst 8.8 mV at ss sample 15, against 9 of 80 and 8.2 mV with the search from rest in the CI run of ef2a5b0. Samples with a large raw offset moved most. ss sample 15 (raw 24.1 mV, about 9 codes at 2.7 mV a code) now drops the trial at +8 and ends at +5 with 6.1 mV left at 1.8 V and 27 C, so at large codes the history is worth several millivolts, more than the 1 mV measured at +4 on tt sample 1. The likely reason, not yet measured at large codes, is that the inner nodes of every enabled finger recover through the input pair in subthreshold after each read as the tail does, so the more fingers are on, the more the history moves the decision. The next change is in the amplifier: reset the tail and the finger nodes during the precharge, so that every read starts from the same state, and then measure the residual in a run of reads as well as from rest.

