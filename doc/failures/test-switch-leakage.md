# Test switch p-device leakage

## What failed

The first cut of the test switch used a pfet_01v8 of 4/0.15. In a scratch deck at ff, 105 C and 1.98 V, with the switch open, its end A at VDD and end B at 0 V, it passed 305 nA. The n-device (nfet_01v8 2/0.15) passed 0.25 nA under the same bias. In leakage test the open output switch sits between ATBP and CLKOUT, which is held low. With ATBP forced to VDD, this current alone is three times the 100 nA pad leakage limit of the specification.

## Cause

The kit's pfet_01v8 model at its minimum length has a subthreshold leakage at ff and 105 C that falls steeply with length:

| L (um) | Off current, W = 4 um, ff, 105 C, 1.98 V |
|---|---|
| 0.15 | 305 nA |
| 0.18 | 2.8 nA |
| 0.20 | 0.26 nA |
| 0.25 | 18 pA |

At tt, 27 C and 1.8 V the 0.15 um device passes 0.46 nA.

## Fix

The p-device is now 4/0.25. With both devices on, the largest on-resistance over the signal range is 15 kohm at tt (27 C, 1.8 V, near 1.0 V) and 46 kohm at ss (-40 C, 1.62 V, near 0.7 V), where both devices are close to their thresholds. That is harmless because every path through the switch is static or slow. The leakage test path carries nanoamperes, and in offset test the switch drives only the tester's input.
