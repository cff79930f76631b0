# Well diode units

## What failed

The isolated-well diodes were first planned in the units that Magic writes (area in um2 times 1e12, perimeter in um times 1e6). A scratch AC deck at tt with one sky130_fd_pr__model__parasitic__diode_pw2dn of area=1e+14 and perim=4e+07 (a 10 x 10 um well) gave 0.038 F instead of about 53 fF. A first cpad testbench run through the sign-off tool at tt with the same units gave 0.024 F.

## Cause

The ngspice on this machine does not apply the `scale=1u` option of the kit to diode area and perimeter. The kit's pw2dn model gives cj in F per um2 and cjsw in F per um, so a diode written in um2 and um already carries the right capacitance, and the Magic units multiply it by 1e12. The kit itself instantiates its well diodes in um2 and um (inside res_iso_pw and the extended-drain FETs). A perimeter given under Magic's name `pj=` is silently ignored, and the subcircuit then uses its default of 1 um, so the sidewall term is lost.

## Fix

esd_wells and esd_network give every diode its area in um2 under `area=` and its perimeter in um under `perim=`. The well capacitance test (tests/test_well_cap.tcl) holds a 10 x 10 um well within 10 % of the value worked from cj and cjsw, and checks that both the Magic units and the `pj=` name fall outside that band. An extracted netlist of the drawn core will need the same units before it is simulated.
