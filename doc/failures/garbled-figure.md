# Garbled simulator figure read as a number

## Failure

The garbled case of the qcrit tests prints qb_end as `1.6#0000e+00`. The general figure reader in measure/ngspice.py (`figure()`) returns 1.6 for it, so a flip decision built on that reader would take a corrupted run as a clean flip.

## Cause

That reader matches a number at the start of the value, which suits the free-form lines that benches print but accepts a cut or corrupted value.

## Fix

measure/ngspice.py gained `measured()`, which takes the whole word after the equals sign and raises unless it is a finite number. The qcrit flip decision reads its three levels through it, and tests/test_qcrit.py holds the garbled case.
