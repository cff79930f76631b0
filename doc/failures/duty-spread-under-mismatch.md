# Duty-cycle spread under mismatch

## What failed

With the core's instances and the four pair dummies in their final order, the clock testbench at tt under 30 fixed-seed mismatch samples gave duty cycles from 47.99 to 53.03 % (sigma 1.27 %, schematic). Sample 18 read 3.03 % of duty-cycle distortion, against the 3 % of the dcd_mismatch row. The static offset sigma of the same draw was 2.67 mV (offset testbench), close to its 3 mV limit.

## Cause

Each block was run with mismatch in that block alone (the kit's mismatch_factor set to 0 in every other subcircuit, same 30 seeds, the run's own .spiceinit):

| Mismatch in | Duty sigma (%) |
|---|---|
| every block | 1.27 |
| first pair | 1.04 |
| output buffer | 0.48 |
| second stage | 0.34 |
| mirror stage | 0.30 |
| first-stage loads and tail | 0.17 |
| bias | 0.06 |
| pad networks, clamp, switches, decoder | 0.01 |

An offset moves the two output edges in opposite directions by the offset over the signal's slope, so what counts is the offset over the 250 MHz amplitude at the gates. R_S and the gate capacitance attenuate that amplitude to about 0.77 of the pad's, which is why a 2 mV pair sigma reads as about 2.8 mV at speed. A wider pair alone hardly helps, since its gate capacitance lowers the amplitude as much as its area lowers the offset (1.27 % became 1.19 % at 32/0.8 with R_S unchanged). The output buffer's share came from its minimum-size first gate, whose threshold mismatch acts on the mirror stage's slow output.

## Fix

The first pair is 32/0.8 (four 8 um fingers a device), and R_S is 2.4 kohm so that the gate pole stays where it was. Every output buffer device is about twice as large. The mirror stage runs at 300 uA with its p-devices doubled, because with the heavier buffer load and 150 uA its output slewed so slowly that the duty cycle drifted with temperature (47.3 % at ss_hot and 52.2 % at ss_cold, clock testbench on the extracted core). The first gate's p-device is 20 um, which centres the duty cycle over the corners.

On the extracted core (sign-off run of the README) the duty sigma is 0.92 %, the worst sample reads 1.87 % of duty-cycle distortion, the worst corner 1.16 % (ss_cold) and the offset sigma 1.58 mV. Power rose from 1.03 to 1.30 mW at tt.

## Duty sigma target

The stretch row duty_sigma asks for 0.8 %. The attempts, each at tt with the same 30 seeds (attempts 1 to 3 on the schematic, 4 on the extracted core):

| Attempt | Change | Duty sigma (%) | Worst DCD (%) |
|---|---|---|---|
| start | 16/0.8 pair, R_S 3.5 kohm | 1.27 | 3.03 |
| 1 | 32/0.8 pair, R_S 2.4 kohm, buffer doubled with a 40 um first p-device | 0.99 | 2.12 |
| 2 | 64/0.8 pair, R_S 1.6 kohm, buffer as in 1 | 0.88 | 2.29 |
| 3 | as 1, with the second and mirror stages' devices doubled | 0.95 | 3.88 |
| 4 (kept) | as 1, with the mirror stage at 300 uA and a 20 um first p-device | 0.92 | 1.87 |

Attempt 2 was not kept because the smaller R_S raises the secondary diode current in a zap by half and adds pad capacitance behind R_S, for 0.11 % of sigma. Attempt 3 was not kept because the heavier stages slow the first stage as much as their larger area helps, and they move the mean duty cycle to 51.9 %. Attempt 1 on the extracted core read 1.06 %, and it drifted over temperature as described above. The target stays a stretch row: the pair's share can only fall with a larger pair behind a smaller R_S, and that trade ends at the pad capacitance and HBM rows. The figures on the extracted core are in the README.
