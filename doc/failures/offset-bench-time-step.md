# Offset testbench stalls on the pad wiring

## What failed

The first offset testbench run on the whole circuit at tt, 27 C and 1.8 V did not finish. After ten minutes ngspice had covered 2 ns of the 2 ms ramp. Earlier runs of the same deck with simplified pad networks finished in about 5 s.

## Cause

The pad node sits between the 50 ohm source with its 50 fF bond pad and the 0.5 ohm met3 wire to the ESD network, whose diode and wire capacitances are tens of femtofarads. That gives time constants of a few femtoseconds. The trapezoidal rule does not damp them, so the pad nodes rang at a fraction of a millivolt from step to step and held the time step near 0.3 ps.

## Fix

The testbench uses `.options method=gear`. Gear integration damps the stiff poles, and the whole ramp now runs in about 2.5 s. With the simplified pad networks, where both methods finish, the offset differs by 0.0004 mV between them.
