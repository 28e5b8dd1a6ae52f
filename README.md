# PARVIS

PARVIS is a 256-bit single-event-hardened SRAM hard macro in SKY130. It holds 64 words of 4 bits in a 16 by 16 array of an 8T cell, reads and writes one word per clock at 50 MHz, and runs from 1.62 to 1.98 V over -40 to 125 C on nfet_01v8 and pfet_01v8 only. Each access transistor of the 6T core has a second one in parallel. RD alone opens the weak read pair, and RD with WR opens all four for a write, so the pull-up can be sized strong for critical charge. Each of the four column groups reads through a StrongARM sense amplifier whose offset is trimmed by a 5-bit sign-and-magnitude code.

The whole macro runs on transistors. Leaf cells are xschem schematics and the levels above them hand-written SPICE. colcore, the precharges, mux, write driver and sense amplifier of one column group, is drawn by a Magic Tcl script, passes DRC and LVS in its own configuration, and is simulated extracted wherever the macro's benches use it.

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
| tm | in | Test mode: a read in which no row opens. The bitlines float at their precharged level and every sense amplifier fires with its half-unit finger on |
| trim[19:0] | in | Sense-amplifier codes, five bits a group. trim[5i+4] is the sign, trim[5i+3:5i] the magnitude |
| vdd, vss | supply | 1.8 V |

## Results

Figures from the CI run of commit 821425f (`signoff run signoff/parvis.toml`, ended SIGNOFF OPEN). Every figure is from the schematic: nothing is drawn or extracted yet, and wire loads are estimates. The worst value over every corner, temperature end and mismatch sample that the row asks for is given.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| march_errors | 0 bits | 0 | tt | schematic | met |
| march_bits | at least 336 | 408 | tt | schematic | met |
| rw_errors | 0 bits | 0 | 5 corners, -40 and 125 C | schematic | met |
| rw_bits | at least 16 | 28 | 5 corners, -40 and 125 C | schematic | met |
| read_snm | at least 150 mV | 455.7 mV | sf, -40 C, sample 18 | schematic, 32 samples | met (stretch 220 mV met) |
| halfselect_snm | at least 80 mV | 268.4 mV | sf, 125 C, sample 4 | schematic, 32 samples | met |
| hold_snm | printed | 553.4 mV | | schematic, 32 samples | |
| qcrit_ratio | at least 1.5 | 2.517 (26.64 over 10.59 fC) | ss | schematic | met (stretch 2.5 met) |
| offset_trimmed | at most 5 mV | 12.48 mV | sf, sample 15 | schematic, 16 samples | missed, pending |
| offset_raw | printed | -40.4 to 32.0 mV | | schematic, 16 samples | |
| access_time | at most 6 ns | 3.61 ns | ss | schematic | met |
| supply_current | at most 150 uA | 148.8 uA | tt | schematic | met |
| standby_leakage | at most 25 uA | 8.22 uA | ff | schematic | met |
| write_spare (project) | at least 30% | 90.0% | sf, sample 12 | schematic, 32 samples | met |
| write_margin (project) | at least 100 mV | 560.6 mV | sf, sample 12 | schematic, 32 samples | met |
| model_access, logic_*, flow_* | | | | | not built, pending |

The planted fault (tests/faults/pullup_reference_width.patch, the 8T pull-ups at the reference's 0.42 um) is caught by qcrit_ratio in the same run. signoff/pending lists what is missed or not built, with its reason.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and the tools on its PATH: ngspice 45, xschem, Magic, netgen, KLayout, make and Python 3 with NumPy and pytest, with the SKY130 kit under `PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. The macro ends in SIGNOFF OPEN for now, because the parts listed in signoff/pending are not built or not met.

The main job, the march over the whole macro at the typical corner, after the leaf netlists and the drawn core are built:

    make netlists layout && signoff sim signoff/parvis.toml march --corner tt

The tests, as .ci/run calls them:

    make test

`.ci/run` installs what it uses, builds everything, runs the tests and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic each |
| spice/ | Hand-written levels above the leaves (array16x16, rowdec, colcore, colgroup, ctrl, parvis) with estimated wire loads |
| layout/ | The Magic Tcl script that draws colcore, and the script that renders its picture. `make layout` builds the GDS and the schematic that LVS compares against |
| benches/ | ngspice decks. march, rw, power and standby are written by `python3 -m measure.stimulus` |
| measure/ | SNM, critical-charge and trim searches, the sense-amplifier sensitivity command, the stimulus writer and the pull-up sweep |
| signoff/ | Sign-off configurations (parvis.toml for the macro, colcore.toml for the drawn core), the locked limits and the pending list |
| tests/ | Tests of the measurement code, their cases and the planted faults |
| doc/ | Block documents, the design review, the crossings, run times and failure notes |
