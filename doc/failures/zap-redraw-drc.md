# DRC of the density redraw

## What failed

The density redraw of the pad networks first failed DRC on via2 spacing, wide-metal spacing and mcon enclosure.

## Cause

Via2 areas drawn 0.06 um apart left cuts 0.14 um apart. The wide-metal spacing rules (0.28 um on met1 and met2, 0.4 um on met3) also hold between shapes of one net that do not touch. An mcon needs 0.06 um of met1 on two adjacent edges.

## Fix

Via2 areas are set 0.06 um in from the block sides, the MDN turn keeps 0.4 um from D4's strips, and the island mcons sit 0.06 um from the island sides.
