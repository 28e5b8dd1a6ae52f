# Model: half unit on the sign's own side

## Symptom

The first cut of the real-number model added half an LSB to the correction in test mode, on the side of the sign. With a raw offset of +10 mV, a 2 mV step and code +5, it left -1 mV on equal lines and read 1, where the sense amplifier leaves +1 mV and reads 0. A search driven through it would truncate instead of rounding, and would land one code away from the trim bench's Python search whenever the offset sits in the upper half of an LSB.

## Cause

In sense_amp the half-unit finger is enabled on the side opposite the sign (ennh = tm and not t4). It strengthens the other input, so it takes half an LSB off the correction. The first cut had the sign of that term reversed.

The trim controller's logic bench around the model found the same error on its first run, as codes one LSB short of the nearest code on about a third of its checks.

## Fix

The test-mode residual is now the read residual plus half a step times the polarity for sign 0 (minus for sign 1), which is the comparator of the trim search's own tests. The case of code +5 and +6 at +10 mV is in the model's tests.
