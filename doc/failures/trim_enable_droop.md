# Trim decode: enable droop while the tail falls

## Symptom

After the output latch was buffered, the offset per code was strongly compressive: codes 1, 2 and 8 gave 1.6, 2.5 and 3.9 mV with no mismatch.

## Cause

Each enable drives the gates of its switches, whose channels sit on the tail. When sae fires the tail falls by about 1.4 V in 0.1 ns and pulls the enable down through the switches' gate capacitance. The minimum NOR2 that drove eight switches could not hold its output, so the larger bits were weakened most.

## Fix

The NOR2 that drives bit k is sized 2^k times the minimum gate, so each enable droops by about the same amount whatever its load. Codes 1, 2, 4, 8 and 15 then give 1.59, 3.15, 6.27, 12.35 and 21.97 mV at tt with no mismatch (switch L 0.56 at the time).
