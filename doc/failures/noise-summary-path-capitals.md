# Noise summary in a checkout with capitals

## What failed

Every clock bench run failed in a checkout whose path held a capital letter, because the dominant noise device was never named and the bench voided the run.

## Cause

The clock bench ran scripts/noise_summary.tcl from its control block through a backquoted command. ngspice lowercases the text of such a command, so the script's path no longer existed.

## Fix

The deck only writes the noise summary (clock_noise.txt). The post script, scripts/clock_measure.tcl, runs the summary and prints the dominant device, and fails when the summary is missing or unreadable. The clock measurement test runs the post step from a copied checkout and a run folder whose names both have capitals.
