# rw bench: split, swing and access read wrong

## Failure

The first rw run at tt counted 0 errors in 28 bits but printed split_mv = 1800, swing_mv = 0 and an access time of 143 ns. Every measure of the split at sae and of the swing at wordline close had failed with "no such vector", and the access figure took one read's crossing from a later cycle.

## Cause

The measures read the data-line difference as `v(dl,dlb)`, which the control section's meas does not evaluate, so each failed and the running minimum and maximum kept their start values. The access search looked for the first dout crossing after every read edge, including the first read after power-up, where dout was already at the level read and its next crossing came from a later read.

## Fix

measure/stimulus.py now measures dl and dlb apart and subtracts them. A bit is timed only when its read moves dout from the level that the previous read left, and the pattern was reordered so that every read after the first moves all four bits. At tt and -40 C the rw bench now gives 3.03 ns access, 1562 mV split at sae and 1325 mV swing at close (`signoff sim signoff/parvis.toml rw`, schematic).
