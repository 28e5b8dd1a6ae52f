# Model: split from the static cell current

## Symptom

The first run of the model bench at tt gave the model a split at sae of 388 mV against 176 mV on the transistors. The access time still agreed within 3%, because the StrongARM's delay moves only with the logarithm of its input, so the error hid in the figure that the specification row judges.

## Cause

The split was the static read current of one cell (139 uA, RD and the bitline at vdd) times the window from RD at 50% to sae, over the line capacitance charged from a source (91 fF). In a read the split on the data lines grows more slowly than that. It lags RD through the row driver's edge and the mux, and the line that holds its level still sags by about 30 mV by the end of the window. The data-line split of a cell reading on colcore grows at 1.01 mV/ps where 139 uA into 91 fF would give 1.52.

## Fix

The colcore run now also reads a cell through a row driver, with sae held low, and takes the split at half the window and at its end. Their slope gives the capacitance that the static current sees (137 fF at tt), and the line back along the slope to zero gives the lag behind RD (0.08 ns at tt). The model's split is the cell current times the window less the lag, over that capacitance. The charged capacitance is still printed as c_charge_ff. At ss the model then gives 168 mV against 146 mV on the transistors.
