# Power grid too wide for the decoder's core

## What failed

The mode decoder went through the stock OpenROAD flow on sky130hd with the flow's own floorplan (CORE_UTILIZATION of 40 %). The flow stopped at the power grid step with `[ERROR PDN-0185] Insufficient width (9.20 um) to add straps on layer met4 in grid "grid" with total strap width 15.2 um and offset 13.6 um`, so no routed design and no slack came out.

## Cause

Synthesis maps the decoder to six cells of 39 um2 in all. The flow sizes the core from that area, which gives a core of 9.2 by 5.4 um. The platform's grid places met4 straps at a 27.14 um pitch from a 13.57 um offset and met5 straps at a 27.2 um pitch, so the first met4 strap alone needs a core 15.2 um wide.

## Fix

scripts/flow.tcl fixes the floorplan with DIE_AREA of 50 by 50 um and CORE_AREA from (5.52, 5.44) to (44.62, 43.52) um, which lies on the unithd site grid. The grid then builds and the flow routes with no violation.
