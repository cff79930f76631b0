# Wire capacitors without model parameters

## What failed

Every run of the offset testbench through the sign-off tool at tt failed before the operating point with `Undefined parameter [cm1f]` and `Undefined parameter [cm3f]`, so the offset_sigma row gives no value.

## Cause

The top netlist models its estimated wire loads with the kit's mcm1f and mcm3f capacitor models. The combined SKY130 library defines these models in terms of the parameters cm1f, cm1fsw, cm3f and cm3fsw, but none of its corner sections sets them. They appear only in the separate parameter files of the older ngspice library (parameters/typical.spice, slow.spice and fast.spice).

## Fix

The wire loads in the top netlist are now plain capacitors whose values are worked from the kit's high-capacitance metal-to-field figures (met3 16.3 aF/um2 and 0.126 fF/um of edge, met1 35.7 aF/um2 and 0.132 fF/um of edge), which is the pessimistic side for pad capacitance. They no longer follow the cap corner. The wire resistors stay kit metal resistors, which the combined library defines completely.
