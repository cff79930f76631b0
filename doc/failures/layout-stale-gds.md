# make layout passed on a script error

## What failed

During the density redraw `make layout` reported success while layout/core.tcl had stopped on a Tcl error, and `make zap` counted the GDS of the previous drawing.

## Cause

Magic exits with 0 when its script stops on an error, and the old build/layout/core.gds was still in place.

## Fix

`make layout` deletes the GDS before drawing and fails, printing Magic's log, when no GDS is written.
