# Zap-path count: reading the drawing

## What failed

The first runs of scripts/zap_path.py found no diode at all, then joined MUPP, MUPN and VDD_SEC into one net, and on the redrawn core took 496 s and 2.2 GB. Its first resistances at 105 C also differed from ngspice's.

## Cause

- The n+ and p+ implant layers were swapped (nsdm is 93/44 and psdm 94/20).
- Diffusion was connected straight through MOS channels, so the bleeder's p+ joined its drain to its source.
- Mesh lines ran through every cut edge, which made the mesh far finer than the metal needs.
- ngspice 45 ignores tref = 30 in the kit's resistor models ("unrecognized parameter") and counts temperature from its tnom of 27 C.

## Fix

The layers are read by their GDS numbers as the kit defines them, diffusion is cut under poly so that a diode is diffusion that no gate crosses, cuts attach to the mesh cells they overlap, weighted by shared area (44 s, 0.3 GB, results within 0.3 %), and the count takes temperature from 27 C as the simulator does. The test of the count holds the netlist it writes to ngspice within 2 % at tt and at ss with high resistors at 105 C.
