# ESD network wiring capacitance

## What failed

The first drawn core passed DRC and LVS, but its pad capacitance read 124.7 fF at tt on the extracted core (cpad testbench, 1.3 V common mode), against 82 fF on the schematic, and about 132 fF at ss_hot. The extracted netlist put 33 fF between PADP and MUPP and 22 fF between MDNP and PADP, besides the diodes themselves.

## Cause

Each stack diode's anode taps were collected on a met1 plate over the whole diode and its cathode fingers on a met2 sheet over the same area, so every diode had a plate capacitor in parallel. The generator's diode alone extracts about 7 fF between its terminals, so the wiring more than tripled that. D1 and D4 hang on the pad, where it counts most.

## Fix

Each terminal now runs on strips over its own diffusion only: met1 over the p+ tap bars, and small met1 islands with a via under a met2 strip over each n+ finger. The two terminals are collected on buses on opposite sides of the diode, and no metal of one lies over the other. The couplings fell to 23.5 fF (D1, of which the well overlap is 9.5 fF), 12.9 fF (D4), 13.0 fF (D2) and 11.9 fF (D3), and the pad capacitance to 115.7 fF at tt and 122.5 fF at ss_hot. The narrower strips and fewer cathode cuts raise each diode's on-resistance estimate from 1.5 to 2 ohm, which the top level carries (4 ohm a stack). The 120 fF stretch is still missed at ss_hot.
