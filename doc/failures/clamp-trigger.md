# Rail clamp trigger and pull-up

## What failed

The first clamp never turned on. In a scratch HBM deck at ss, 105 C, VDD rose to 34 V while the clamp gate peaked at 1.1 V. After that was mended, the whole-circuit HBM testbench stalled after the zap peak (at 172 ns at tt with a 100 um pull-up at L = 0.25 um), and a 60 um pull-up at L = 0.15 um was kept because it ran to the end at tt. That pull-up made the clamp leak 4.12 uA at ff_hot, 105 C and 1.98 V (leakage testbench), against the 5 uA limit and the 3 uA budget, and the HBM testbench still stalled at ss_cold.

## Cause

The trigger capacitor was written with its gate on VSS and its drain on the trigger node, so it was a drain junction and not a gate capacitor. The trigger node then followed VDD through the inverter's pull-up gate capacitance.

The stall was first blamed on the pull-up conducting in reverse while the clamp gate sits above a falling VDD. It is in fact a charge step in the simulator's diode model, met by a mid node of the pad networks, as described in "HBM testbench stall at a diode sidewall knee". The pull-up only set when that node reached the step. The leakage came from the pull-up at minimum length, whose subthreshold current at ff, 105 C falls about a hundredfold between L = 0.15 um and L = 0.18 um.

## Fix

The trigger capacitor has its gate on the trigger node. With the stall handled in the testbenches, the pull-up is 100 um at L = 0.25 um. The results below are from the schematic.

| Corner | Clamp leakage (uA), leakage testbench at 105 C, 1.98 V | Positive-zap gate (V), HBM testbench |
|---|---|---|
| tt | 0.038 | 3.047 |
| ss_cold | 0.028 | 3.045 |
| ss_hot | 0.028 | 3.213 |
| ff_hot | 0.051 | 3.177 |

Most of the remaining leakage is the 3000 um clamp device. At tt and the ss corners the clamp gate stays a few hundred millivolts above the collapsing VDD at the end of the zap, which keeps the clamp on. At ff_hot the inverter turns the clamp off near 830 ns while the zap still delivers a few milliamperes, so VDD climbs to 2.5 V and the positive-zap gate peaks there rather than at the zap peak.
