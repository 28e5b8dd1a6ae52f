# SNM reported as zero for a healthy half-selected cell

## Failure

During the pull-up sweep, the half-select SNM of a cell with 1.5/0.2 um pull-ups came out as 0 mV at sf, -40 C, although its butterfly curves had two open lobes of about 300 mV.

## Cause

With RD and WR high, both inverters have a gain close to 1 around their trip point, so near the metastable point the two curves lie within a millivolt of each other for about 0.3 V. The gap between them changed sign several times there, and the first version of measure/snm.py counted those as extra crossings and reported 0 for anything other than exactly three.

## Fix

The post now takes the lobe next to each outer crossing (the one that guards each stable state) whenever the curves cross three times or more, and gaps under 2 mV take no side. A monostable pair still gives 0. The known-square, unequal-lobe and one-crossing tests in tests/test_snm.py pass with the change.
