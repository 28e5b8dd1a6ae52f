# Trim units: switch at the tail with a current-limited tail

## Symptom

With the tail limited to a 1/0.5 device and the units kept as before (finger 0.42/0.15 from dp to a node, switch from that node to the tail), codes +8 and -8 moved the offset by almost nothing. The step was -0.04 mV per LSB at tt, 1.8 V and 27 C, -0.17 mV at 1.62 V and -40 C, and +0.19 mV at 1.98 V and 125 C, so it even changed sign. A switch at L 0.15 gave 0.27 mV at 27 C and 0.93 mV at 125 C.

## Cause

At a few hundred mV of overdrive the unit's extra current is worth little, and the kickback of the enabled finger outweighs it. With the switch at the tail, an enabled finger's channel forms as soon as the tail falls and draws its charge from the data line, while a disabled finger only forms its channel later, when dp falls. The difference depends on the code and has the opposite sign to the current.

## Fix

The unit's finger now sits on the tail and the switch connects the finger's drain to dp or dn. Every finger's channel then forms as the tail falls whatever the code, so only the current differs. With a 0.42/0.3 finger and a 0.42/0.15 switch on a 4 x 5/0.3 pair, the step became 0.83 mV at tt, 1.8 V and 27 C, 0.85 mV at 1.62 V and -40 C, and 0.79 mV at 1.98 V and 125 C. These figures come from a scratch deck of sense_amp and outlatch on 70 fF lines, not from a bench.
