# Mid-node bleeder length

## What failed

The first bleeders were 0.42/20 um. At ss, 105 C and 1.62 V the nfet_01v8 of that size had no operating point (singular matrix at its internal source and drain nodes). At 0.42/10 um both bleeders worked at every corner in DC, but the positive HBM zap stalled in the transient at ss, 105 C whenever the pfet bleeder was present, at 223 ns in one run and earlier in others. Removing the pfet bleeder let the run finish.

## Cause

In a positive zap MUP sits about 0.9 V above the floating VDD, so the pfet bleeder's drain junction conducts into its n-well. The kit's pfet_01v8 bins from L = 4 um upward stall the transient in that state at ss and at tt. Lengths of 0.5, 1, 2 and 3 um ran to the end. An nfet bleeder from VDD avoids the junction but leaves MUP 0.2 to 0.7 V below VDD, which at 1.3 V common mode forward-biases D1 at ss, -40 C.

## Fix

Both bleeders are 0.42/3 um, 70 to 170 kohm for the pfet and 18 to 55 kohm for the nfet over the corners. That is still 18 times 1/(w C) or more at 1 GHz on the mid nodes, and MUP sits within 1 mV of VDD in the cpad and leakage testbenches.
