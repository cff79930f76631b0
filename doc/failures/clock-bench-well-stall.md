# Clock testbench stalls at ss, 105 C and 1.3 V common mode

## What failed

The clock testbench at ss_hot (ss, 105 C, 1.62 V) with vcm = 1.3 V does not finish. ngspice holds the time step near 0.1 ps from about 20 to 25 ns of the 96 ns run, with either trapezoidal or gear integration, and the run is stopped by its time-out. The same testbench at ss_hot with vcm of 0.9 and 1.1 V, and at tt, ss_cold and ff_hot with every common mode, finishes in about 15 s. The idle testbench stalls at ss_hot in the same way.

## Cause

The stall goes away when the well diode between the pad and MUP (the p-well of D1 over its deep n-well) is left out of a scratch copy of the whole circuit. The run then covers 30 ns in about 1 s. Leaving out the shared deep n-well diode on MUP instead slows the run to 17 s for 30 ns but lets it finish. The pad-network diodes carry the series-resistance workaround described in "Diode series resistance in the pad network", and the kit's well diodes, whose model has the same tiny series resistance, do not. Zeroing the series resistance of every well diode with `altermod`, as the leakage testbench does, removes the stall as well, which confirms the cause.

## Fix

The clock and idle testbenches zero the series resistance of the well diodes with `altermod` before the operating point. The resistance removed is about 1e-11 ohm, so no figure moves. The clock testbench at ss_hot and vcm = 1.3 V now finishes in a few seconds and gives 20 output periods, a DCD of 0.56 % and 0.707 mW.
