# colcore: data lines far above their wire estimate

## Symptom

The first drawn colcore put the decode of each trim bit next to that bit's fingers. Extracted with `signoff extract signoff/colcore.toml`, dl and dlb came out at 59 fF of wiring each, against the 3 fF estimate in the SPICE colcore, and dp, dn and tail at 44, 43 and 66 fF.

## Cause

dl and dlb must reach the gate of every trim finger. With decode rows between the finger rows, their spines ran the whole 178 um height of the cell, next to the t4 and enable spines for most of it (10 fF to t4 alone). The same held for dp, dn and tail.

## Fix

The trim finger rows sit together right under the input pair, and all of the trim decode is placed below them, so the decode no longer lies between the mux and the fingers. Bit 0 and the half unit share the lowest trim row. With the current sense amplifier, dl and dlb are at 46 and 45 fF, dp and dn at 36 fF, and tail at 50 fF. This is still about 15 times the estimate, so the split at sae in the macro must be checked on the extracted colcore.
