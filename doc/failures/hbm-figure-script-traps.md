# HBM figure script traps

## What failed

The first HBM run with the shared figure script (benches/zap_figures.ctl) stopped with "vector vpair_{pos_p}_v is not available", and a difference of a waveform and a short vector gave wrong numbers without any message.

## Cause

ngspice leaves `{$var}` unexpanded in the condition of an `if`, and it pairs vectors of unequal length element by element without an error.

## Fix

Each value is copied into a plain vector with `let` before an `if` tests it, and the script refuses a VSS waveform that is neither one value nor one value a time point.
