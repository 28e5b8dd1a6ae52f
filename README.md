# PARVIS

PARVIS is a 256-bit single-event-hardened SRAM hard macro in SKY130. It holds 64 words of 4 bits in a 16 by 16 array of an 8T cell, reads and writes one word per clock at 50 MHz, and runs from 1.62 to 1.98 V over -40 to 125 C on nfet_01v8 and pfet_01v8 only. Each access transistor of the 6T core has a second one in parallel. RD alone opens the weak read pair, and RD with WR opens all four for a write, so the pull-up can be sized strong for critical charge. Each of the four column groups reads through a StrongARM sense amplifier whose offset is trimmed by a 5-bit sign-and-magnitude code.

This is a first cut of the whole macro on transistors. Every block is a schematic or hand-written SPICE, and nothing is drawn yet.

```
 addr[5:2] --> rowdec: predec2 x2, rowdrv x16 --RD[15:0], WR[15:0]--> array16x16: bitcell8t x256
                    ^ rden, wren                                         | bl[15:0], blb[15:0]
 clk csb web tm --> ctrl: dff x13, coldec, delayline                      v
 addr[1:0] din[3:0]      | preb, sel, selb, wen, sae, tm, din -----> colgroup x4:
 trim[19:0] ------------------------------------------------------->   colcore (precharge x4, colmux4,
                                                                         wrdrv, sense_amp) + outlatch --> dout[3:0]
```

## Pins

| Pin | Dir | Function |
|---|---|---|
| clk | in | Inputs are registered on the rising edge |
| csb | in | Chip select, active low |
| web | in | Write enable, active low |
| addr[5:0] | in | addr[5:2] selects the row, addr[1:0] the column within each group |
| din[3:0] | in | Write data, bit i to column group i |
| dout[3:0] | out | Read data, held until the next read |
| tm | in | Test mode: bitlines held equalized and every sense amplifier fires on zero input |
| trim[19:0] | in | Sense-amplifier codes, five bits a group. trim[5i+4] is the sign, trim[5i+3:5i] the magnitude |
| vdd, vss | supply | 1.8 V |

## Results

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and the tools on its PATH: ngspice 45, xschem, make and Python 3 with NumPy and pytest, with the SKY130 kit under `PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. The macro ends in SIGNOFF OPEN for now, because the parts listed in signoff/pending are not built or not met.

The main job, the march over the whole macro at the typical corner, after the leaf netlists are built:

    make netlists && signoff sim signoff/parvis.toml march --corner tt

The tests, as .ci/run calls them:

    make test

`.ci/run` installs what it uses, builds everything, runs the tests and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic each |
| spice/ | Hand-written levels above the leaves (array16x16, rowdec, colcore, colgroup, ctrl, parvis) with estimated wire loads |
| benches/ | ngspice decks. march, rw, power and standby are written by `python3 -m measure.stimulus` |
| measure/ | SNM, critical-charge and trim searches, the stimulus writer and the pull-up sweep |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement code, their cases and the planted fault |
| doc/ | Block documents, the design review, run times and failure notes |
