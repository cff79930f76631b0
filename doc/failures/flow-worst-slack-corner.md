# Worst slack of one corner

## What failed

The first timing script for the routed decoder asked for `report_worst_slack -max -corner slow`. The OpenROAD on this machine stopped with `[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag`, and no slack came out.

## Cause

In this OpenSTA, report_worst_slack takes only -min, -max and -digits and reports the worst over every corner that is loaded. With the slow and fast views in one session it can't give the four slacks apart.

## Fix

flow/timing.tcl writes the full report_checks path of each check and corner (`-path_delay max` or `min` with `-corner slow` or `fast`). scripts/flow_report.tcl reads the path type, the corner and the slack of each path and keeps the worst of each pair, so a setup slack can never be taken for a hold slack or a slow one for a fast one.
