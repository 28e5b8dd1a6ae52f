# colcore: data lines far above their wire estimate

## Symptom

The first drawn colcore put the decode of each trim bit next to that bit's fingers. Extracted with `signoff extract signoff/colcore.toml`, dl and dlb came out at 59 fF of wiring each, against the 3 fF estimate in the SPICE colcore, and dp, dn and tail at 44, 43 and 66 fF.

## Cause

dl and dlb must reach the gate of every trim finger. With decode rows between the finger rows, their spines ran the whole 178 um height of the cell, next to the t4 and enable spines for most of it (10 fF to t4 alone). The same held for dp, dn and tail.

## Fix

The nine finger rows now sit together right under the input pair, with all the decode below them. Across the finger rows all sixteen spine places of the 12.8 um pitch are then taken (dl, dlb, dp, dn, tail, vss and ten enables), so vdd runs on metal4 above the tail spine. dl and dlb dropped to 46 and 45 fF, dp and dn to 38 and 37 fF, and tail to 54 fF. This is still about 15 times the estimate, and the split at sae in the macro must be checked on the extracted colcore.
