# Reverse voltage across one diode of a stack

## What failed

The rows hbm_reverse and hbm_pins_reverse hold every reverse-biased diode below 80 % of its own breakdown (11.7 V for a pw2nd diode at tt, 10.19 V at ss, 13.98 V at ff, as the kit scales it with the junction corner). In a positive zap the zapped pad's D4 reaches its breakdown knee: 97.7 % at tt, 99.5 % at ss_cold and 99.3 % at ss_hot (HBM testbench, extracted core, CI run at commit 845119d). Only ff_hot, where the breakdown is highest, meets the row.

## Cause

A positive zap takes the pad to 13 V at tt and 16.7 V at ss_hot, and the lower stack holds it in reverse. The two diodes do not share it. MDN sits between them with D3's junction, D4's deep n-well and the bleeder to VSS_SEC, several times the capacitance of D4 in reverse, so MDN stays near VSS and D4 takes the pad's excursion until it reaches its breakdown knee. Past the knee D4 conducts into MDN, which rises (to 6.3 V at ss_hot), and D3 takes the rest in reverse. The stack as a whole stays below 80 % of its two diodes' breakdown, which the rows hbm_stack_reverse and hbm_pins_stack_reverse hold (78.4 % at ss_hot, the worst, with 16.0 V across the stack).

Holding one diode below 80 % at ss needs the pad under about 9 V at 1.2 A. The pad is the upper stack's two diode drops (about 2 V), the clamp (about 1.6 V), the rails and the stack's resistance times the current, so the stack, with its 2.5 ohm of spreading, would have to stay under about 4 ohm. Each diode's p+ licons alone are about 1.3 ohm at the high corner, and more contacts cost junction and wiring capacitance at the pad, which is at 142.5 fF against 150 fF.

## Attempts

| Attempt | Drawing and netlist | D4 reverse against breakdown, tt / ss_cold / ss_hot |
|---|---|---|
| 1 | first 2 kV drawing, shared rail ports, MOS bleeders, zap path still counted as the first drawing's (about 19.7 ohm a stack) | 100.0 % / 102.0 % / 102.8 % (D4 in breakdown) |
| 2 | each network on its own rail ports, resistor bleeders, the drawing's own count (10.3 ohm a stack at ss_hot) | 98.0 % / not run / 99.4 % |
| 3 | zap-path metal redrawn to the density rule (10.2 ohm a stack at ss_hot), the drawing of this landing | 97.7 % / 99.5 % / 99.3 % |

As an estimate beside these, attempt 2 with every counted contact and metal square halved in the netlist (about 5.1 ohm a stack), which stands for a drawing with twice every contact, gives 77.9 % / 98.1 % / 97.2 %. Even there the slow corners stay above 97 %, so no drawing within the pad capacitance limit meets the rows, and they stay pending with their figures. The stack rows are what the design holds. Attempts 1 and 2 were single HBM testbench runs while working; attempt 3 is the CI run at commit 845119d.
