# Crossing interpolation in integer arithmetic

## What failed

The first run of the waveform test gave a rising crossing of 0 and a falling crossing of 3 for the samples 0, 2, 4, 2, 0 at times 0 to 4 against a level of 1, where 0.5 and 3.5 are right. The toggle point of a swept test line came out at -1 instead of -0.5.

## Cause

Tcl divides two integers as integers. The interpolation in scripts/waveform.tcl divided the distance below the level by the step across it, and with whole-number samples the fraction was cut to zero. The simulator's tables hold floating-point numbers, so the model bench itself was not affected, but any caller that passed whole numbers would get crossings snapped to the sample before.

## Fix

The interpolation and the slope measurement divide in floating point. The cases crossings and toggle_and_edges in the waveform test keep whole-number inputs, so the fault would show again.
