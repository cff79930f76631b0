# Pad capacitance read one pad at a time

## What failed

The pad capacitance testbench drove both pads in antiphase and read the current into each, which takes the admittance between the pads off the figure. Read one pad at a time, with the other pad on its own 50 ohm source and bond pad, the extracted core gave 155.8 fF at the crossing ss_hot_rc_low (ss, 1.62 V, 105 C, low resistors and capacitors) at 1.3 V common mode, against 150 fF. The antiphase reading had been 148.9 fF there, and the worst CI corner (ss_hot) read 146.1 fF one pad at a time.

## Cause

The low resistor corner lowers R_S, which then lets more of the gate-side capacitance through at 1 GHz. A signal on one pad is half differential and half common mode. For the common-mode half the tail follows the gates, so the pair's gate-source capacitance is bootstrapped and the gate side holds only about 120 fF, whose pole with R_S lies near 1 GHz, where R_S isolates it least. With R_S made very large the pad reads 128.6 fF, so the gate side added 27 fF.

## Attempts

Each attempt was read at ss_hot_rc_low with the cpad testbench and at tt with the clock testbench over its 30 mismatch samples. Attempts 1 and 2 changed R_S's length in the schematic, the extracted netlist and the poly estimate without redrawing it.

| Attempt | Change | Pad (fF) | Duty sigma (%) | Worst dcd_mismatch (%) |
|---|---|---|---|---|
| start | R_S 2.4 kohm | 155.8 | 1.05 | 2.56 |
| 1 | R_S 1.25 times | 147.8 | 1.18 | 2.95 |
| 2 | R_S 1.5 times | 142.3 | 1.32 | 3.34 |
| 3 (kept) | R_S 1.25 times, drawn, and neutralization capacitors | 147.0 | 0.94 | 2.39 |
| 3, same draws | as 3, with the MIM capacitors replaced by plain ones | 147.0 | 1.09 | 2.74 |

The kit's MIM model draws its own mismatch, so the two new capacitors shift the fixed-seed draws of every device after them, and attempt 3 runs a different set of 30 samples from the others. Its offset sigma reads 1.74 mV against 1.94 mV for the same reason. The last line keeps the earlier draws (offset sigma 1.94 mV, as before), and it is the fair comparison: the duty sigma rises by 4 % and the worst dcd_mismatch sample to 2.74 %.

Attempts 1 and 2 lower the gate amplitude at 250 MHz, which worsens the duty sigma by more than a tenth, and attempt 2 also misses dcd_mismatch. A 1 pF capacitor on the first tail would break the bootstrapping instead (150.2 fF with R_S unchanged), but it raises the first stage's common-mode gain at 250 MHz from 0.34 to 2.5, so it was not kept.

## Fix

R_S is three 1 x 20 um segments, 2.9 kohm. A 10 fF MIM capacitor runs from each gate to the other side's drain, which is about the pair's own gate-drain capacitance with its drawn drain coupling. For the differential signal the two cancel the pair's Miller capacitance, so the gate amplitude at 250 MHz stays where it was with the larger R_S, and for the common-mode half they add to the gate side. In a scratch AC run at ff_hot the gate and first-stage transfers fall monotonically from 10 MHz to 10 GHz and the pad's input conductance stays positive.
