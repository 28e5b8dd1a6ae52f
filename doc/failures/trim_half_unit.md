# Trim: half unit on a long finger

## Symptom

The half unit was first a unit finger at twice the length (0.42/1.0) over the unit's switch. With tm high it moved the offset by a whole LSB the wrong way, as if it sat on the sign's own side. A unit finger over a longer switch did the same, and more so: a 0.42/0.6 switch gave -1.6 LSB and a 0.42/1.0 switch -3.3 LSB (scratch deck, tt, no mismatch).

## Cause

Once dp or dn falls, the enabled half unit's devices go into triode and their channels fill. The finger draws that charge from its data line and the switch from dp or dn, and both slow the side that the half unit should help. The charge grows with L while the current falls, so a longer device turns the half unit's weight negative.

## Fix

The half unit's finger is set between the two effects, at 0.42/0.39, which gave 0.42 to 0.60 LSB for lengths of 0.40 and 0.37 um at tt with no mismatch. This is a balance of two terms of opposite sign, so mismatch can move it far. On the trim bench at tt (16 samples) the search on one sample stopped at code -1 for a raw offset of -7.3 mV, and the held code left -6.1 mV in a read at 1.8 V and 27 C, which points at the half unit but has not been separated from other causes. See the note "Trimmed offset with a current-limited tail".
