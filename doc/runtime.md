# Run times

The CI run of commit 821425f (`.ci/run` on a clean clone, empty HOME, 8 cores and 23 GB) took 65 minutes from start to end, 383 CPU minutes in all. The tests took under a second. `signoff run signoff/parvis.toml -j 6` took 3896 s in its spec check and 9 s in its faults check, and ended SIGNOFF OPEN.

The table below is the output of `python3 -m measure.runtime build/signoff/parvis` on that run's folder. Each run is one ngspice process on one core, and its time is the wall time from the command file that started it to the last file it wrote, so it stands for the run's CPU time. The planted fault's qcrit rerun is not in the table.

| Bench | Runs | Total (min) | Longest run (min) | Plan's budget a run (min) |
|---|---|---|---|---|
| march | 1 | 58.6 | 58.60 | 22.00 |
| power | 1 | 7.3 | 7.29 | 2.00 |
| qcrit | 1 | 0.2 | 0.20 | 2.00 |
| rw | 11 | 63.7 | 7.17 | 2.00 |
| snm | 320 | 6.3 | 0.03 | 0.08 |
| standby | 1 | 8.7 | 8.71 | 1.00 |
| trim | 80 | 176.6 | 2.78 | 0.67 |
| write | 32 | 64.3 | 2.60 | none |
| all | 447 | 385.7 | | |

## Against the plan

The plan budgeted about 175 CPU minutes and 25 minutes on 8 cores. The run took twice the CPU and 65 minutes, over the 30 minutes that CI aims at.

- The march is the longest single run at 59 minutes, 19 s a cycle for 187 cycles. A 10-cycle run of the whole macro was timed first, at 12.5 s a cycle with the loosened tolerances that were later dropped. Five cycles with the final settings took 18 s a cycle of analysis beside one other run, so the bench has `minutes = 90`. The plan assumed 8 s a cycle. Every kit transistor instance carries its own model (about 0.9 MB each), so a whole-macro run holds 3.2 GB and is bound by memory traffic. Loosened tolerances that halved the time gave wrong timing (failure note on loose tolerances), so the decks keep the defaults with device bypass, which saves a fifth.
- Memory also limits how many whole-macro runs can share the machine. .ci/run gives signoff one job for each 3 GB above 4 GB, which is 6 here. With 8 jobs, runs were killed by the kernel for lack of memory.
- rw and power take 3.6 times their budget and standby 8.7 times, for the same reason.
- trim takes 2.8 minutes a run against 40 s. Half of its trials go to the step figures at -8 and +8.
- The write bench is the project's own and has no budget in the plan. Its 112 ns transient at a 10 ps step takes 2 minutes a sample.
