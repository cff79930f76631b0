# Offset production test

The input-referred offset of despadrx is measured on the tester with the receiver running as in mission mode. In offset test mode the output test switch connects CLKOUT to ATBP, while both input test switches stay open. You ramp the differential voltage at the pads slowly up and then down and note where ATBP toggles. The average of the two toggle points is the offset of the whole receiver chain, untrimmed, as the specification defines it.

Because the input switches are open in this mode, nothing on the analog test bus can load the receiver inputs. A bus line parked at 0 V through 1 kohm would otherwise pull INP far enough to turn the P side off.

## Mode pins

| TM1 | TM0 | Mode | Receiver | ATBP | ATBN |
|---|---|---|---|---|---|
| 0 | 0 | mission | on | open | open |
| 0 | 1 | leakage test | off | INP | INN |
| 1 | 0 | offset test | on | CLKOUT | open |
| 1 | 1 | power-down | off | open | open |

Select offset test by driving TM1 to VDD and TM0 to 0 V. Both pins are static CMOS inputs.

## Tester connections

| Pin | Tester action |
|---|---|
| VDD | 1.80 V (any level from 1.62 to 1.98 V works) |
| PADP, PADN | force the common mode and the differential ramp from 50 ohm sources |
| ATBP | sense only, with an input of at least 1 Mohm and at most 10 pF, compared against VDD/2 |
| ATBN | park at 0 V through 1 kohm |
| TM1, TM0 | 1 and 0 |

Never drive ATBP in this mode. CLKOUT reaches it through a transmission gate with an on-resistance of up to 15 kohm at 27 C and 46 kohm at -40 C, so a forcing tester channel will overpower the output and the toggle is lost.

ATBN is isolated from the receiver in offset test. Park it at 0 V through 1 kohm to keep the bus line from floating. The testbench measures the offset with this park in place.

## Procedure

1. Power the part, select offset test and set both pads to the common mode (1.1 V is the reference point; 0.9 to 1.3 V is allowed).
2. Apply -20 mV differential (PADP below PADN) and wait at least 5 us. The bias settles within 0.1 us of the mode change, but ATBP can stay high for most of that time while the receiver starts. ATBP must read low after the wait.
3. Ramp the differential from -20 mV to +20 mV and record V_up, the differential at which ATBP rises through VDD/2.
4. Ramp back from +20 mV to -20 mV and record V_down, where ATBP falls through VDD/2.
5. Report the offset as (V_up + V_down) / 2 and the hysteresis as V_up - V_down.

The differential is PADP minus PADN at the pads. A positive offset means PADP must be higher than PADN before CLKOUT goes high. The pads draw no DC current beyond junction leakage, so the differential at the pads equals the source setting, and only the tester's own source offset has to be calibrated out.

Run the ramp no faster than 0.04 mV/us. A stepped ramp is equivalent if each step is 0.1 mV or less and ATBP is read at least 3 us after each step. ATBP follows the pads with a delay of about 0.25 us at 27 C and about 1 us at -40 C. On a rising ramp this delay moves the toggle point up, and on a falling ramp it moves it down by the same amount, so averaging the two points cancels it. A faster ramp therefore widens the hysteresis without moving the offset, as long as the hysteresis stays well below 0.1 mV.

If ATBP does not toggle once in each direction within the ±20 mV range, the part fails. The range covers more than six times the offset sigma limit of the specification.

## Expected results

| Figure | Value | Conditions |
|---|---|---|
| offset sigma | 1.74 mV (limit 3 mV) | extracted core, tt, 27 C, 1.8 V, 1.1 V common mode, 30 fixed-seed mismatch samples of the offset_sigma row, the CI run of 2026-12-23 at commit 1a88a9a (`make check`) |
| offset mean of those samples | -0.56 mV | same run |
| hysteresis at 0.04 mV/us | 0.009 to 0.012 mV | same run |

The receiver resolves the toggle well within 0.1 mV, so the tester's resolution is set by its own source step and noise. A step of 0.1 mV with averaging of the two directions gives a result within about 0.05 mV.

## Verification

The offset testbench (benches/offset.sp) applies this procedure to the whole circuit with the same pad drive, tester load and ATBN park, and prints vos_mv, vup_mv, vdown_mv and hysteresis_mv. The offset_sigma row of the sign-off table runs it for 30 fixed-seed mismatch samples at tt. The figures above are from the extracted core. On the schematic the sigma was 2.03 mV, before the first pair was widened to 32/0.8 um.
