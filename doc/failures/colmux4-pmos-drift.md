# Raw offset drift from the mux PMOS

## Symptom

The raw offset (code 0) of mismatched samples in the trim bench moved by up to about 2 mV on the data lines between 1.8 V, 27 C and 1.62 V, -40 C at sf, in either direction from sample to sample, and turned round at 125 C. A code found at 1.8 V and 27 C cannot follow such a move. The factors of the amplifier's own groups (pair, latch, resets, trim fingers) changed by only about 10% between conditions, far too little to explain it.

## Cause

During a read the lines sit near vdd, so the mux NMOS (gate at vdd) is off and the 1/0.15 mux PMOS alone joins each bitline to its data line while the amplifier draws charge from the lines as the tail falls. A threshold difference between the PMOS of dl and that of dlb moves the decision, and its weight depends on the PMOS's overdrive. With a 10 mV gate shift on the dl side, the factor went from -0.014 at 1.8 V and 27 C to -0.035 at 1.62 V and -40 C and to -0.010 at 1.62 V and 125 C on the schematic, and from -0.029 to -0.070 and -0.021 on the extracted colcore. With the PMOS's 15.1 mV of Vt sigma that is a drift sigma of 0.45 mV (schematic) and 0.87 mV (extracted) to 1.62 V and -40 C at sf. The trim switches, decode, precharge, write driver, output latch and cells showed no factor at code 0.

## Fix

The mux PMOS is 2/0.15 now, in colmux4 and in the layout script. Its factor halves and its Vt sigma falls to 10.7 mV, so its drift sigma at sf falls to 0.16 mV on the schematic and from 0.87 to 0.42 mV on the extracted core (0.50 to 0.20 mV at tt). The sense amplifier document gives the tables and the commands (section on the drift over supply and temperature).
