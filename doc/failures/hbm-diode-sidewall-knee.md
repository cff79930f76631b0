# HBM testbench stall at a diode sidewall knee

## What failed

The HBM testbench stopped at ss_cold (ss, -40 C, 1.62 V) at 129.6 ns of its 1 us run with "timestep too small", after the zap peak, so none of the four HBM rows was measured. At tt the run stopped near 212 ns once the clamp inverter's pull-up was cut to 40 um. Gear integration, iteration limits, gmin, shunt resistance, pivot tolerances and the KLU solver moved the stop by less than 0.1 ns, and tighter tolerances stopped the run in its first nanosecond.

## Cause

The fault is in the simulator, not in the clamp. The node that stops the run is the mid node MUP of the pad that is not zapped. As the clamp pulls the floating VDD down at the end of the zap, that node trails VDD through its bleeder, and D2 of that network turns slightly forward-biased. The run stops when D2 reaches exactly 0.100 V forward, which is the sidewall knee of the kit's pw2nd diode (fcs times php, 0.5 times 0.2 V). Above the knee this ngspice starts the sidewall depletion charge from the bottom junction's constant instead of the sidewall's own, so the charge steps by about 1 fC at 90 um of perimeter. A node driven by microamperes can't cross such a step at any time step.

These scratch decks (schematic, tt unless noted) confirm it:

| Deck | Result |
|---|---|
| one pw2nd diode, 90 um, driven by a ramp | charge steps by 1.04 fC at 0.100 V forward |
| a 0.3 pF node discharging into VDD through one pw2nd diode | stops at exactly 0.100 V forward |
| the same with 0.001 um of perimeter | runs to the end |
| whole circuit at ss_cold without the mid-node bleeders | runs to the end with the old pull-up |
| whole circuit at ss_cold with the pull-up replaced by 1 kohm | still stops, at 368 ns |

The pull-up width only moved the moment at which D2 reached the knee, because it sets how fast the clamp gate and VDD fall. The clamp's power-up testbench met the same step on D1's well diode (pw2dn), whose knee is near 0.27 V forward.

## Fix

The HBM testbench moves the pw2nd sidewall knee to about 0.42 V by scaling php and tphp by 1.1486, so the two charge constants agree at every temperature. The kit's pw2nd sidewall has a grading coefficient of 0.0009, so its capacitance moves by less than 0.3 % from -1 V to the knee. The power-up testbench does the same and also sets fcs for the pd2nw and well diodes at the run temperature, which only moves the voltage at which their forward sidewall capacitance turns linear. Note that `altermod` takes one parameter per call and silently drops the rest.

With the original clamp, in a one-zap scratch copy of the testbench, the fix moves the positive-zap gate voltage by less than 0.1 mV at tt and ff_hot, where both versions finish. With the fix and the present clamp, every corner finishes (HBM testbench, schematic):

| Corner | Positive zap gate (V) | Negative zap gate (V) | Clamp gate peak (V) |
|---|---|---|---|
| tt | 3.047 | 0.885 | 2.117 |
| ss_cold | 3.045 | 0.963 | 2.030 |
| ss_hot | 3.213 | 0.769 | 2.416 |
| ff_hot | 3.177 | 0.783 | 2.208 |

The gate voltage is the larger of PADP and PADN for each polarity, against the 4.0 V limit.
