# Bench control script loaded as a circuit

## What failed

The first shared diode-workaround script was sourced from a bench's control block as a plain file of commands. ngspice read it as a circuit, made that empty circuit current, and ran the bench's analyses on it. With a title line first, the commands were read as circuit lines and failed.

## Cause

ngspice's `source` reads a netlist unless the file's first line is `*ng_script`, which marks it as a script of control commands. Only a script runs in the current circuit with the caller's variables.

## Fix

benches/kit_diodes.ctl starts with `*ng_script`. Each bench sets `duts` to its despadrx instances and sources the script, and the test kit_diodes shows that an instance name that is not there gives an ngspice error.
