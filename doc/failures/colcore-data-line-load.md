# colcore: data lines far above their wire estimate

## Symptom

The first drawn colcore put the decode of each trim bit next to that bit's fingers. Extracted with `signoff extract signoff/colcore.toml`, dl and dlb came out at 59 fF of wiring each, against the 3 fF estimate in the SPICE colcore, and dp, dn and tail at 44, 43 and 66 fF.

## Cause

dl and dlb must reach the gate of every trim finger. With decode rows between the finger rows, their spines ran the whole 178 um height of the cell, next to the t4 and enable spines for most of it (10 fF to t4 alone). The same held for dp, dn and tail.

## Fix

The trim finger rows now sit together right under the input pair. The decode of bits 3 and 2 is placed above the amplifier and the rest below the fingers, because with all of it below, the ten enable spines and dl, dlb, dp, dn, tail and vss would need seventeen of the sixteen spine places that the 12.8 um pitch gives. vdd runs on metal4 over the tail spine. With the current sense amplifier, dl and dlb are at 56 fF, dp and dn at 42 fF, and tail at 50 fF. This is still about 18 times the estimate, so the split at sae in the macro must be checked on the extracted colcore.
