# Mirror stage parked low in power-down

## What failed

A variant of the mirror stage that pulled its output and its mirror gate to VSS while rx_en is low was simulated in a receiver scratch deck with rx_en low and both inputs at 1.1 V (schematic). The supply current was 838 uA at tt (27 C, 1.8 V) and 1075 uA at ff (105 C, 1.98 V), more than the 570 uA that the receiver draws in mission mode. The pull-down held the mirror-stage output only at 0.81 V (tt) and 1.03 V (ff).

## Cause

With every tail off, the second-stage loads pull both mirror-stage gates to VDD, so both nfets of the pair are fully on. A pull-down on the output then draws current from VDD through the diode-connected pfet, both nfets and the pull-down. A pull-down on the mirror gate fights the diode in the same way.

## Fix

Both nodes are pulled to VDD by pfets gated by rx_en, which leaves no path to VSS, and the first stage of the output buffer is a NAND of its input and rx_en, so CLKOUT is held low however the mirror output settles. With the whole circuit in leakage test (TM = 01) and power-down (TM = 11), the supply current is 0.37 uA at ff, 105 C, 1.98 V, and CLKOUT stays within 0.2 mV of VSS (idle testbench at ff_hot, schematic).
