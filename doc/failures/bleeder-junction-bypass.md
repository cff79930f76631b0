# Bleeder junctions around the lower stack

## What failed

The test that compares the negative zap's pad voltage with the count failed at ss_hot. The pad reached -22.18 V against the count's -25.61 V, 13.4 % short of it (limit 10 %).

## Cause

At the zap's peak 157 mA of the 1.207 A went from VSS_ESD into the ESD half's substrate and around D3 and its counted contacts. The largest part, 59.6 mA, was the drain junction of the MOS bleeder on MDN. Its n+ drain lies in the ESD substrate, and the kit's MOS model gives that junction no series resistance, so it clamped MDN to the substrate. The deep n-well junctions of D4 and of the shared well added 49 and 32 mA through their substrate resistors. The pfet bleeder on MUP has the same kind of drain junction, into its n-well on VDD_SEC.

## Fix

Both bleeders are res_high_po resistors, whose poly sits on field oxide with no junction. Their poly capacitance sits in esd_wells beside R_S's. The substrate resistors of the deep n-wells were worked again from the drawn gaps to the p+ ring, counting only the nearest sides.
