# Diode series resistance in the pad network

## What failed

In a scratch deck of one pad network at tt, 27 C and 1.8 V, with the pad at 0.9 V, the operating point put MUP at 1.46 V instead of near VDD. The pfet bleeder carried 0.77 uA into MUP, while D1 and D2 reported less than 1 pA, so the node did not satisfy Kirchhoff's current law. With the isolated wells added and IN forced through 1 kohm at ff, 105 C and 1.98 V, the operating point showed 0.74 uA flowing out of an open pad, and a 1 Mohm force did not converge. The first leakage testbench run stalled in the transient when the test bus reached VDD, and the first HBM run stalled 16 ps after the start.

## Cause

The kit's diode models carry a series resistance of 900 to 981 pohm per unit area. With the area in um2 this comes out near 1e-11 ohm, a conductance near 1e11 S between the terminal and an internal node. Conductances below its rounding step (about 1.5e-5 S) are lost at that node, so nanoampere currents become noise, and a junction near zero bias stalls the time step. Setting rs to zero in a scratch copy of the pw2dn model cured a single-well test, which confirms the cause.

## Fix

Every diode of esd_network sets `rs_int=0`, which the kit's pw2nd and pd2nw subcircuits accept. The well diode models have no such parameter, so the leakage and HBM testbenches zero their series resistance with `altermod` before the transient. The resistance removed is about 1e-11 ohm, so no figure moves. The leakage testbench also ramps the test bus over 1 us, since a 200 ns ramp couples enough charge through D1 to lift MUP about 90 mV above VDD.
