# Sense amplifier: read history in the tail and the unit nodes

## Symptom

The trim controller judges the second of two test-mode reads, while the trim bench first measured every residual in a read from rest. On the extracted colcore a read after a read started the tail at about 1.18 V against 1.37 V from rest, which moved the decision by about 1 mV at code +4 and by several mV at large codes (failure note "Co-simulation at a rounding boundary").

## Cause

During the precharge the tail was not driven. It floated up through the pair from the 0 V that a read leaves, and in the 10 ns of a precharge at 50 MHz it did not reach the level it has from rest. The unit nodes of the trim fingers float with it.

## Fix

Two 0.42/0.15 PMOS on sae now pull the tail to vdd during the precharge (commit a8b5f49), and the trim bench judges the worse of a read from rest and the second of two reads 20 ns apart at 1.8 V and 27 C.

This is not enough. In the CI run of commit 74f8fc4 (extracted colcore) the two histories still differ by -1.59 to +1.91 mV at 1.8 V and 27 C with the sample's own code, against the 0.3 mV asked for. The difference grows with the code, about 0.5 mV a code with the second read the weaker, and is 0.03 to 0.16 mV at code 0 (tt samples 4, 6 and 7). It also makes the search, which runs in a run of reads, land a code off the rounding of the read from rest: tt sample 11 has a raw offset of -8.16 mV and an LSB of 3.46 mV, and keeps code -1 with 6.60 mV left.

The enabled units' nodes are the likely cause. Through their NMOS switch they hang on dp, which the precharge pulls to vdd, so they charge only to about a switch threshold below vdd after a read, while from rest they have crept up to vdd. An enabled unit starts to pull dp only once its node has fallen below vdd less a threshold, so its weight depends on where the node started. A PMOS that pulls every unit node to vdd on sae would remove that dependence, but it would put the switch's whole threshold into the delay before a unit acts, and that threshold moves most with the corner. The next fix is a reset that leaves every unit node at the same level below vdd whatever the history, such as an NMOS from vdd on the inverted sae, and to check it on the trim bench's history figures before it is drawn.
