# Read close: RD did not open at sf and -40 C

## Failure

To cut the read bitline swing, rden was made to fall a fixed number of inverters after the sense trigger instead of after saeb. With three inverters after trig, the rw bench at tt read every bit (split at sae 166 mV, swing at close 198 mV) and the supply current fell to 124.7 uA. At sf and -40 C (`signoff sim signoff/parvis.toml rw --corner sf --at temp=-40`) RD5 never reached half of vdd on two of the six reads, the split at sae was 0.2 mV and 4 bits were wrong. Four inverters after trigb gave 12 wrong bits at the same corner.

## Cause

At sf the NMOS are slow and the PMOS fast. rden rises after the NAND3's series NMOS pull rdenb down, and falls after its PMOS pull rdenb up, so its pulse shrinks at both ends. The row driver then needs its own series NMOS to pull rdb down before RD can rise. A pulse of a few inverter delays, which is plenty at tt, ends before RD is up.

## Fix

rden falls five inverters after trig. At sf and -40 C this reads every bit with 308 mV of split at sae, and at tt the swing at close is 366 mV against 894 mV with the close on saeb. The supply current is 129.4 uA at tt. The margin is about one inverter delay at sf and -40 C, which is listed as an open point in the macro document.
