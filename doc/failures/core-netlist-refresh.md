# Core netlist not refreshed

## What failed

After the ESD layout was redrawn, `make extracted` left the benches simulating the old core. `signoff extract signoff/despadrx_core.toml core` handed back the project's own netlist, build/core/core.spice, and failed when that file was missing.

## Cause

signoff/despadrx_core.toml names that netlist under `extracted`, and `signoff extract` returns the configured netlist when one is set. The project's netlist is made from Magic's extraction, so it could never follow a new layout.

## Fix

The configuration takes the path from its `[vars]` entry core_netlist, and the Makefile extracts with `-D core_netlist=`, which empties it, so `signoff extract` runs Magic on the current GDS. scripts/core_netlist.tcl then writes build/core/core.spice from that extraction.
