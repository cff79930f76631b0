# Output buffer threshold too low for the mirror-stage swing

## What failed

The first cut of the output buffer had a NAND first stage with a 4/0.15 pull-up and a 1/0.15 pull-down in series with the enable device. In the receiver scratch deck (sine drive through 3 kohm with 110 fF on each gate, schematic), every corner toggled but the duty-cycle distortion was over the 3 % limit of the specification:

| Corner | vcm (V) | DCD (%) |
|---|---|---|
| tt, 27 C, 1.8 V | 1.1 | 3.55 |
| ss, -40 C, 1.62 V | 0.9 | 5.04 |
| ss, -40 C, 1.62 V | 1.3 | 5.09 |
| ss, 105 C, 1.62 V | 1.1 | 4.28 |
| ff, 105 C, 1.98 V | 0.9 | 4.06 |
| ff, 105 C, 1.98 V | 1.3 | 4.00 |

## Cause

The mirror stage swings from about 0.39 V to VDD at tt (0.30 V to VDD at ss, -40 C), so the middle of its swing is 1.10 V at tt, 0.96 V at ss, -40 C and 1.25 V at ff, 105 C. The NAND switched at 0.91 V, 0.75 V and 1.12 V, about 0.2 V low. The buffer therefore rose early and fell late, and the high time came out 140 to 200 ps long.

## Fix

The NAND pull-up is now 8/0.15 and the pull-down 0.42/0.15. Its threshold is 1.01 V at tt, 0.81 V at ss, -40 C, 0.97 V at ss, 105 C and 1.31 V at ff, 105 C. That is still up to 0.15 V under the middle of the swing, but the mirror output rises slower than it falls, and this setting gave the most even duty cycle in the receiver scratch deck. The largest DCD from the clock testbench over all three common modes is now 0.27 % at tt, 1.17 % at ss_cold, 0.60 % at ss_hot and 0.48 % at ff_hot. The small pull-down is also nearly off at the low level of the swing, so the NAND draws little static current.
