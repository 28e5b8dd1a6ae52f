# Trim units with a balanced load

## Symptom

The step per LSB of the first trim units spans 1.56 mV at fs to 7.14 mV at sf with the drawn core's wiring, 4.6 to 1, against 2 to 1 at most. At sf one code of rounding already leaves 3.6 mV, and at fs the code's range covers little more than the raw offset.

## Cause

Enabling a unit adds the finger's current to one side and the switch and the unit node to the node that side integrates on. The two terms nearly cancel, and the unit node only joins dp once it has fallen a switch threshold below vdd. The step therefore follows the threshold of the 0.42 um switch and finger, which moves across the kit's corners much further than that of the 4 um pair.

## Attempts

Each arrangement was written by `python3 -m measure.arrangements` and run through `python3 -m measure.sensitivity --netlist build/arrangements/NAME.spice --steps --no-groups --wiring` at the five corners on commit e9020b9. The table of steps is in the sense amplifier document (arrangements studied).

- An identical switch onto the other side, over a device like the finger with its gate at vss, cancels the load term (nmos_balanced, with the tail and every unit node reset on sae). With the NMOS switch the unit still waits for its node to fall a threshold, so the step spans 2.13 to 9.82 mV, 4.6 to 1, and a held 10 mV correction moves by up to 3.1 mV.
- A PMOS switch on the inverted enable lets the unit node follow dp from vdd, so no threshold delays the unit (pmos_balanced). The step spans 3.76 to 8.32 mV, 2.2 to 1, but it now follows the pair's I/gm and grows from -40 to 125 C by about 50% at every corner (4.73 to 7.25 mV at tt), so a held 10 mV correction moves by up to 2.7 mV.
- Fingers 1 um wide at L 0.8, whose threshold moves with the pair's, with the PMOS switch and the balance (pmos_balanced_wide), give a step of 9.30 to 10.72 mV, 1.2 to 1 over the corners. A unit is then worth 10 mV, and a 2 mV LSB at that width would need a finger about four times as long and some 60 um2 of gate a side on the data lines, against 6.4 um2 for the pair. Its step also grows by about 40% from -40 to 125 C.

## Fix

None that fits the area. The present amplifier keeps the plain NMOS switch and sets the finger's length to 0.4 um, which keeps the step flat over supply and temperature (a held 10 mV correction moves by at most 1.41 mV) but leaves a 4.0 to 1 spread over the corners. Closing that spread needs units whose threshold moves with the pair's, which means fingers of about the pair's width, and then either a much larger pair or a finger input that does not load the data lines.
