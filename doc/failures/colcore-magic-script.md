# colcore script: empty devices and a stray n-tap

## Symptom

The first GDS from layout/colcore.tcl held every device cell empty, and LVS found no transistors. After that was mended, Magic's full rules reported an n-tap outside any well in the write driver's NMOS row.

## Cause

The script had its own `snap` procedure, which replaced Magic's `snap` command that the kit's device generators call. Each generator call failed and left an empty cell. The second fault was a loop over a row's items that reused the row's `type` variable, so a row ending in a tap took the tap stripe type of the wrong well.

## Fix

The grid procedure is called `ongrid`, and the loop variable is `kind`. The script's log (build/layout/colcore.log) is worth a look after a change, because Magic carries on after a generator error.
