# Zap-path metal over the density rule in the count

## What failed

The 2 kV drawing of the pad networks was sized by hand for 24.3 MA/cm2 at the strips' bus ends, but the solved count (`make zap`) put met1 of the MUP and MDN buses at 72.6 and 72.5 MA/cm2 at 1.33 A, the pad trunk's met1 at 71.2, its met2 at the pad port at 40.7 and li on D1's and D4's fingers at 38, against 25.

## Cause

- Strip pieces narrower than 0.32 um held no via1, so their met2 carried nothing.
- The outer tap bars were drawn for half a bar's current, while every bar has the same licons and takes a sixth.
- In a met1 over met2 strip, met1 keeps about 63 % of the current along its whole length even with a via1 row every 0.32 um, because it takes the current from the mcons and hands it on slowly, worst at the high corner where a via1 is 2.6 times its typical value.
- The pad port was a met2 pin, so most of the current stayed on met2 at the pin's edge.
- li islands left 0.5 um at each finger end without mcons.

## Fix

Every bar is sized for a sixth of the diode current and every finger for a fifth, each strip piece at 22 MA/cm2 for its own current and at least 0.34 um wide. D1's and D4's strips carry their current on met3, with met1 and met2 islands that only lift it from the mcons. D2's anode strips are sized for met1's share. D3's cathodes rise to a met3 MDN plate, the pad trunk, MUP bus and MDN block carry met3 too, the pad ports are met3 and the VDD_ESD met4 route is 12.9 um wide. The count now puts every stack-path metal at 22.25 MA/cm2 or less. The pad capacitance rose from 136.7 to 142.5 fF at ss_hot and 1.3 V.
