# Trim fingers: long-L finger on the input

## Symptom

The first trim units were long-L fingers with their gates on the input, each over a short switch to the tail, sized from I/gm of the pair for a 2 mV LSB. With the input pair at 2 x 5/0.3 per side, a finger of 0.42/1.0 moved the offset the wrong way (-2.7 mV for one unit) and a 0.42/2.0 finger moved it -18 mV. A unit made of a minimum finger over a switch of 0.42/10 moved the offset by 32 mV per unit, again the wrong way.

## Cause

A 2 mV LSB needs a unit current near 0.3% of the pair current. Any single device with that W/L is tens of um2, and the kit's nfet_01v8 bins stop at L = 20 um. With its gate on the floating data line, the enabled finger draws its channel charge from the line as the tail falls, and that kickback outweighs its current. With the long device below the finger instead, its channel charge sits near the tail's reset level and flows back into dp through the finger once dp falls below it.

## Fix

The device on the input is a minimum finger (0.42/0.15), so its kickback is small, and the weight of a unit is set by its switch (0.42/0.50). The pair is 3 um2 a side at W/L 33, so that such a unit weighs about one LSB. The half unit uses the same finger over a 0.42/0.65 switch. A switch at twice the unit's L does not give half the step, because the channel charge term grows with L while the current term shrinks.

The step per LSB still tracks temperature poorly (see the sense amplifier document, step per LSB).
