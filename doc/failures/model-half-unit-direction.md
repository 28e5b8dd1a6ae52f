# Model: half unit on the sign's own side

## Symptom

The first run of the trim controller's logic bench around the macro's real-number model found codes one LSB short of the nearest code on about a third of the checks (for example code -3 for an offset of -3.6 LSB, and sign 1 at magnitude 0 for +0.4 LSB). The controller's sequence matched the search of the trim bench step for step.

## Cause

In test mode the model added half an LSB to the correction on the side of the sign. The sense amplifier puts its half unit on the side opposite the sign (Sense amplifier and output latch, Code convention), so each trial compares the offset against the magnitude less half an LSB and the search rounds. With the model's direction each trial compared against the magnitude plus half an LSB, so the search rounded down by one LSB and the sign trial flipped between -0.5 and +0.5 LSB.

## Fix

The half unit's weight in the model's test-mode residual now has the sign opposite to the code's sign (+0.5 LSB of residual for sign 0, -0.5 LSB for sign 1). The logic bench then passes every check.
