# Sense amplifier with a strong tail

## Symptom

The first amplifier had two 4/0.15 tail devices, a pair of two 5/0.3 fingers a side and one 2/0.15 latch NMOS a side. Its raw offset sigma was 13 to 19 mV against a budget of 3 mV, and its step per LSB moved by up to 17 mV for a 12 mV correction over supply and temperature.

## Cause

With a strong tail the pair integrates at about 1 V of overdrive and has almost no gain before the latch NMOS turn on, so the latch NMOS pass their mismatch to the input nearly 1:1. They made 14.8 of the 15.6 mV of offset sigma at tt. The tables come from `python3 -m measure.sensitivity --netlist` on the netlist of commit bfa57e3 (schematic, no wiring).

First amplifier at tt, 1.8 V, 27 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 2 | 5/0.3 | 3.47 | 1.359 | 4.72 |
| latch NMOS | 1 | 2/0.15 | 11.21 | 0.935 | 14.82 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.003 | 0.05 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.016 | 0.38 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.004 | 0.09 |
| all | | | | | 15.56 |


First amplifier at sf, 1.62 V, -40 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 2 | 5/0.3 | 3.47 | 1.498 | 5.20 |
| latch NMOS | 1 | 2/0.15 | 11.21 | 0.960 | 15.22 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.005 | 0.10 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.028 | 0.66 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.005 | 0.13 |
| all | | | | | 16.10 |


First amplifier at ff, 1.98 V, 125 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 2 | 5/0.3 | 3.47 | 1.509 | 5.24 |
| latch NMOS | 1 | 2/0.15 | 11.21 | 1.369 | 21.70 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.046 | 0.80 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.002 | 0.05 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.004 | 0.09 |
| all | | | | | 22.33 |


First amplifier at tt:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 0.469 | +0.00 |
| 1.8 | -40 | 0.009 | -11.78 |
| 1.8 | 125 | 1.146 | +17.29 |
| 1.62 | 27 | 0.230 | -6.12 |
| 1.98 | 27 | 0.795 | +8.33 |


First amplifier at sf:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 1.342 | +0.00 |
| 1.8 | -40 | 0.400 | -8.42 |
| 1.8 | 125 | 2.803 | +13.08 |
| 1.62 | 27 | 0.964 | -3.38 |
| 1.98 | 27 | 1.224 | -1.05 |


First amplifier at ff:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 1.290 | +0.00 |
| 1.8 | -40 | 0.511 | -7.25 |
| 1.8 | 125 | 1.801 | +4.75 |
| 1.62 | 27 | 0.856 | -4.03 |
| 1.98 | 27 | 3.403 | +19.67 |


## Fix

The tail was limited to one 1/0.5 device, so that the pair gains before the latch turns on, and the latch NMOS grew to two 2/0.3 devices a side (failure note "Trimmed offset with a current-limited tail" for what that amplifier did next).
