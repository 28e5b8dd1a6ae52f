# Delay line too slow with L = 1 um stages

## Failure

The first delay line had three inverters at L = 1 um (N 0.42, P 0.84) and a normal output stage. Into 5 fF it gave 0.98 ns rising and 0.80 ns falling at tt, four times the 250 ps wanted.

## Cause

Each long stage drove the gate of the next long stage, about 10 fF at L = 1 um, with a current several times lower than a minimum-length device. The delay of such a stage grows close to the square of L. The long PMOS was also much weaker than the long NMOS, so rise and fall differed by 40%.

## Fix

Two long-L stages at L = 0.36 um, each followed by a normal inverter, so a long stage only ever drives a small normal gate. The long-L PMOS is 1.4 um against 0.42 um for the NMOS to even the edges. The cell now gives 264 and 260 ps at tt, and its ratio of ss to tt (1.43) equals that of the decode path.
