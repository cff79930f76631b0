# Strip corners at the width steps

## What failed

The first 2 kV drawing of the pad networks failed DRC with 96 met1 and met2 spacing errors in KLayout's deck and 192 in Magic's.

## Cause

The anode and cathode strips widen in steps as they collect current, and both changed width at the same heights. A widening strip's corner then came within 0.06 um of its narrowing neighbour.

## Fix

Each strip widens 75 nm past the step, so the corners of neighbouring strips stay 0.15 um apart.
