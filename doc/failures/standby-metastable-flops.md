# Standby bench: flops left at mid-rail

## Failure

The first standby run at ff drew 189.9 uA against a limit of 25 uA. A copy of the deck with a supply source on each top-level instance gave 152.6 uA in ctrl and 31.5 uA in column group 0, against 0.4 uA in the array.

## Cause

The bench never clocked the macro, so the operating point left the din0 flop with its latch nodes near 0.9 V and d0 at 1.0 V. The flop's own inverters and group 0's write driver, whose input is d0, then conducted from vdd to ground. The .ic checkerboard set the cells and output latches but not the flops.

## Fix

The standby bench now runs three idle cycles with the clock running, so that every flop captures a level, then stops the clock low and averages the current over the last two cycles' time, from one period after the last falling edge. The CI run of commit 821425f gives 8.22 uA at ff (schematic).
