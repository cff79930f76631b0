# Rail clamp trigger and pull-up

## What failed

The first clamp never turned on. In a scratch HBM deck at ss, 105 C, VDD rose to 34 V while the clamp gate peaked at 1.1 V. After that was mended, the whole-circuit HBM testbench stalled at 172 ns at tt, each time near the same instant, whatever the integration method, tolerances or shunt options.

## Cause

The trigger capacitor was written with its gate on VSS and its drain on the trigger node, so it was a drain junction and not a gate capacitor. The trigger node then followed VDD through the inverter's pull-up gate capacitance. The stall comes from the inverter pull-up. As the zap decays, the clamp pulls VDD down faster than the gate follows, the gate ends up above VDD, and the pfet_01v8 of 100 um at L = 0.25 um, conducting in reverse, stalls ngspice. At L = 0.18, 0.35 and 0.5 um, and at L = 0.15 um with 40 um, the runs stalled too. L = 0.15 um with 60 um or more ran to the end.

## Fix

The trigger capacitor has its gate on the trigger node. The pull-up is 60 um at L = 0.15 um. Its off current sets the clamp leakage near 4 uA at ff, 105 C and 1.98 V, against the 5 uA limit of the specification and the 3 uA of the plan, and the clamp device itself leaks about 0.05 uA at L = 0.25 um. A clamp with more leakage margin needs a pull-up that survives this reverse state in the simulator, for example a separate discharge path from the gate to VDD.
