# Model: sense-delay fault not caught

## Failure

The planted read-pass fault stopped failing model_split once the tail reset came in, so a sense-timing fault was tried in its place. The first one left out the two small inverters after ctrl's sense delay line, which is the sense delay as it was first drawn. On a copy of commit 21b9f12 with that change, `signoff sim signoff/parvis.toml model` gave a budgeted split of 71.8 mV at fs, 101.2 mV at ss and 130.8 mV at sf, all above 60 mV.

## Cause

The two inverters are worth 0.067 ns of the window at tt and 0.086 ns at fs. At fs the clean window is 0.309 ns with 0.095 ns of lag, and the budgeted split is 125.0 mV, so about 0.11 ns must come off the window before the row misses. Every other pair of inversions in the sense path is as short, and the delay line alone (about 0.26 ns at tt) leaves no window at all, so the macro would read wrong and the bench would stop rather than miss the row.

## Fix

The planted fault starts the delay line at go, ahead of the trigger gate. That takes 0.118 ns off the window at tt and 0.144 ns at fs, where the budgeted split falls to 40.3 mV and the row misses.
