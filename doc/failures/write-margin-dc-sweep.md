# Write bench: static margin from a DC sweep

## Failure

The static margin was first taken from a DC sweep of the data line from vdd down, with .nodeset holding the cell at 1. One set of four samples at sf gave 598 to 613 mV. After the write window was shortened, the same deck gave 1502 and 1614 mV, and one sample ran for over 8 minutes.

## Cause

.nodeset only guides the first operating point. With RD and WR high and both data lines at vdd the cell is bistable, and the first point could land with q and qb close together, so the q-qb crossing was found near the start of the sweep. Each point of the sweep then also solved the whole write circuit of the deck.

## Fix

The static cell is set by .ic and its data line falls from vdd to -0.3 V over 100 ns in the same transient as the write, which is slow enough to be static. The flip level is read at the q-qb crossing, and the measures that a cell which never flips would fail are listed in the bench's may_fail. The CI run of commit 821425f gives 560.6 to 598.3 mV over 32 samples (schematic).
