# Pad capacitance of the first 2 kV drawing

## What failed

The first drawing of the pad networks for 2 kV read 164.2 fF at the pad at ss_hot and 1.3 V (cpad testbench, extracted core), and 149.2 fF once Magic's doubly counted well capacitance was taken out, against 150 fF.

## Cause

It gave all four diodes two n+ licon columns and made every strip at least 0.59 um wide in four pieces. The coupling between the pad and MUP reached 45.6 fF (14.9 fF of it Magic's well overlap), and between the pad and MDN 28.8 fF. D1 and D4 hang on the pad, so their n+ junction and strip coupling count at full weight.

## Fix

The strips are drawn in eight pieces whose widths follow the current left in them, down to one mcon column (4.3 fF less), and D1 and D4 have one n+ licon column (4.4 fF less), at a cost of 1.2 ohm more of n+ licons in each stack. D2 and D3, away from the pad, keep two columns. The pad reads 139.7 fF at ss_hot.
