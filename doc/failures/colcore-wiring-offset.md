# colcore: sense offset from the wiring

## Symptom

With its devices mirrored about the centre line, the first extracted colcore still read a split of up to 17.6 mV the wrong way at tt with no mismatch in the models. The schematic read the other way at -0.02 mV. Moving the sae spine away from outp turned the offset to -10 mV.

## Cause

The current-limited amplifier integrates slowly, so small differences in the wiring of its inner nodes decide it. On the schematic, 1.2 fF more on outp gives 8 mV and 0.9 fF more on dp gives -4 mV. The track order in each channel followed the first appearance of each net, so outp ran next to dp while outn ran next to vss, and sae had one spine, next to outp. Replacing every coupling capacitor of the extracted netlist by the mean of itself and its mirror twin brought the offset to 3.9 mV, and doing so for the outp and outn couplings alone brought it to -0.8 mV.

## Fix

The latch NMOS became a cross quad over two rows like the input pair, the latch PMOS were split over two rows, and each pair of rows lists its tracks in mirrored order. sae got a second spine on the other side. With the amplifier's current sizes the offset is now -0.79, -0.03, -1.85 and -0.03 mV at tt, ss, ff and sf, and the offset row of the colcore configuration holds it within 3 mV.
