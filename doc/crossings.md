# Crossing corners

CI signs off despadrx at tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 105 C, res and cap high) and ff_hot (ff, 1.98 V, 105 C, res and cap low). In those corners process, supply and temperature move together. The specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to 105 C, and the resistor and capacitor corners need not follow the transistors, so the receiver must also work where they cross. The crossing runs take the first stage's own bench and the whole-circuit benches to those corners once, outside CI, and hold every figure to the specification's limits.

## Corners

| Corner | Process | VDD | Temperature | Res and cap | What it stresses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high | slow and cold: the largest thresholds, the mirror stage's nfet margin and the negative zap |
| ff_hot_low_vdd | ff | 1.62 V | 105 C | low | fast and hot at the low supply: the first pair's and the mirror load's margins |
| ss_hot_rc_low | ss | 1.62 V | 105 C | low | slow transistors with low passives: pad capacitance, positive zap, duty cycle and the first-tail margin |
| ff_hot_rc_high | ff | 1.98 V | 105 C | high | fast transistors with high passives: supply and clamp current in the idle modes and after power-up |

ss_cold is the same corner as the CI corner of that name. It is run again so that the crossing table stands complete, and its figures agree with the CI configuration's at ss_cold.

For the two passive crossings the supply and temperature were chosen from a sweep of the same benches on the same day, on the schematic before the core was drawn (`signoff sim crossings/despadrx_crossings.toml clock stage1 --corner ss_hot_rc_low --at temp=-40,105 --at vcm=0.9,1.3`, the hbm bench at both temperatures, and `--at vdd=1.62,1.98` for ff_hot_rc_high). With ss and low passives, 105 C gives the larger positive-zap gate voltage (3.44 V against 3.15 V), the larger duty-cycle distortion (1.50 % against 0.32 %) and the smaller first-tail margin (0.095 V against 0.100 V). Only the negative zap is worse at -40 C (1.09 V against 0.91 V), and ss_cold already covers the cold side. 1.62 V is kept because it leaves the least headroom, and the zap is unpowered. With ff and high passives, 1.98 V gives the most idle supply current (0.37 uA against 0.20 uA), the most clamp current after power-up (0.063 uA against 0.054 uA) and the smaller first-tail margin (0.134 V against 0.169 V). At 1.62 V the duty-cycle distortion rises to 1.37 %, against 0.93 % at 1.98 V, and ff_hot_low_vdd already covers the fast corner at the low supply.

## Running the crossings

You run the crossings from the project's root with

```
make crossings
```

which draws and extracts the core if needed and then runs

```
signoff run crossings/despadrx_crossings.toml --only spec -v
```

The configuration crossings/despadrx_crossings.toml stands outside signoff/, so CI never runs it. It includes no other configuration, because included files add up and would bring in the four CI corners and the rows that have no bench yet. Its library, core cell, spice settings, benches and rows are copies of the sign-off configuration's, with the same limits and the same `at` settings. If you change those files, change this one to match.

The verdict is SIGNOFF PARTIAL with exit 0 when every row is met. `--only spec` leaves out the lock check, which a configuration outside the lock would fail, and the checks that do not apply here. A missed row or a bench that can't run gives SIGNOFF FAIL. The rows that hold at tt alone (function_tt, power, offset_sigma, dcd_mismatch and duty_sigma) have no corner here. The model, logic and flow rows had no bench when these runs were made, so they are left out.

The whole run takes about 20 s on 8 cores. The results are placed in build/signoff/despadrx_crossings/: report.json holds the verdict and every row's items, spec/table.md and spec/values.csv every figure, and spec/BENCH/CORNER/ each run's deck and log.

## Results

Every figure below comes from the run of `make crossings` on 2026-12-23 at 01:43 UTC, on the working copy that this document was committed with. The core (both pad networks and the first pair) is simulated from its extracted layout, as in CI. The other blocks are schematics with kit devices, junction areas and estimated wire loads. Note that signoff's own table labels every row of this configuration "on the schematic", although each deck holds the extracted core. The stage1 rows run the pair's schematic by design. Where a row is taken at two common modes, the cell gives the figure at 0.9 V and then at 1.3 V. The leakage rows are taken at 105 C and 1.98 V at every crossing, as their rows set.

Every binding row is met at every crossing, and every bench ran to its end. The pad capacitance stretch rows (120 fF) are missed at ss_cold and ss_hot_rc_low.

| Row | Limit | ss_cold | ff_hot_low_vdd | ss_hot_rc_low | ff_hot_rc_high | Result |
|---|---|---|---|---|---|---|
| function_corners (periods) | 20 | 20, 20 | 20, 20 | 20, 20 | 20, 20 | met |
| pad_cap_p (fF) | at most 150 | 118.8, 120.2 | 110.8, 112.4 | 126.9, 129.1 | 101.2, 102.1 | met |
| pad_cap_n (fF) | at most 150 | 119.1, 120.5 | 110.5, 111.9 | 127.0, 129.1 | 101.4, 102.2 | met |
| pad_cap_p_stretch, pad_cap_n_stretch (fF) | at most 120 | as above | as above | as above | as above | missed at ss_cold (1.3 V) and ss_hot_rc_low (stretch) |
| hbm_pos_p, hbm_pos_n (V) | at most 4.0 | 3.25 | 3.29 | 3.45 | 3.31 | met |
| hbm_neg_p, hbm_neg_n (V) | at most 4.0 | 1.13 | 1.01 | 1.00 | 0.97 | met |
| leak_pad_p (nA) | at most 100 | 0.40 | 0.60 | 0.40 | 0.60 | met |
| leak_pad_n (nA) | at most 100 | 0.39 | 0.39 | 0.39 | 0.39 | met |
| leak_clamp (uA) | at most 5 | 0.028 | 0.051 | 0.028 | 0.051 | met |
| dcd (%) | at most 3 | 0.96, 1.16 | 0.21, 0.22 | 0.82, 0.77 | 0.64, 0.69 | met |
| idd_leak_test, idd_power_down (uA) | at most 10 | 0.001 | 0.35 | 0.037 | 0.67 | met |
| clkout_leak_test, clkout_power_down | within 0.1 V of VSS | 0.7 nV | 70 uV | 1.6 uV | 120 uV | met |
| clamp_power_up_settled (uA) | at most 5 | 0.006 | 0.047 | 0.027 | 0.063 | met |
| clamp_power_up_supply (mV) | at most 10 | 0.50 | 0.66 | 0.66 | 0.70 | met |
| stage1_pair_margin (V) | at least 0.1 | 1.03, 0.67 | 0.86, 0.49 | 0.91, 0.54 | 1.11, 0.73 | met |
| stage1_tail_margin (V) | at least 0.05 | 0.16, 0.51 | 0.20, 0.54 | 0.15, 0.50 | 0.19, 0.54 | met |

## Saturation margins

The clock and stage1 benches print the saturation margin of every tail, of the first pair and of the mirror stage. The table gives the smaller figure of the two common modes and the balanced input, margins in volts. No margin falls below 0.15 V at any crossing.

| Figure | ss_cold | ff_hot_low_vdd | ss_hot_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| sat_tail1_v | 0.164 | 0.195 | 0.154 | 0.193 |
| sat_pair1_v, sat_pair2_v | 0.666 | 0.494 | 0.539 | 0.732 |
| sat_tail2_v | 0.497 | 0.504 | 0.463 | 0.708 |
| sat_tail3_v | 0.385 | 0.381 | 0.338 | 0.542 |
| sat_mirror_n1_v, sat_mirror_n2_v | 0.251 | 0.466 | 0.340 | 0.651 |
| sat_mirror_p1_v, sat_mirror_p2_v | 0.649 | 0.166 | 0.358 | 0.168 |
| vdsat_tail1_v | 0.067 | 0.111 | 0.113 | 0.113 |
| gain1 (low frequency) | 4.86 | 3.66 | 3.54 | 5.03 |
| gain1_250m | 4.13 | 3.30 | 3.19 | 4.22 |

Note that the first tail's saturation voltage is 0.11 V at the three hot crossings, above the 0.08 V that the tail is sized for at ss_cold. Its margin changes little, because the pair's gate-source voltage falls by nearly as much at 105 C.

## Against the CI corners

ss_hot_rc_low sets the worst pad capacitance and positive-zap gate voltage, beyond every CI corner: 129.1 fF and 3.45 V, against 122.4 fF and 3.44 V at ss_hot. The low resistor corner lowers R_S, which lets more of the gate-side capacitance reach the pad at 1 GHz and passes more zap current into the secondary diode. Both still meet their limits, with 21 fF and 0.55 V to spare. No row was missed here, so no crossing became a row of its own.

## The 2 kV drawing

The figures above are from the drawing before the pad networks were redrawn for 2 kV, and their pad capacitance was read with both pads driven in antiphase. The cpad testbench now reads one pad at a time: the pad under test is driven through its 50 ohm source, and the other pad stays on its own 50 ohm source and 50 fF bond pad at the same common mode. That reading is the capacitance that a signal on one pad sees, and it is larger than the antiphase one, which subtracts the admittance between the pads.

On the drawing of commit 1a88a9a (R_S of 2.9 kohm and the neutralization capacitors) the cpad testbench was run at all four crossings and the HBM testbench at ss_hot_rc_low, one bench at one corner with `signoff sim crossings/despadrx_crossings.toml BENCH --corner CORNER --samples 0 -j 2`, extracted core. Each cell gives the figure at 0.9 V and then at 1.3 V common mode, PADP first.

| Row | Limit | ss_cold | ff_hot_low_vdd | ss_hot_rc_low | ff_hot_rc_high | Result |
|---|---|---|---|---|---|---|
| pad_cap_p (fF) | at most 150 | 136.2, 138.4 | 125.8, 128.3 | 143.8, 147.0 | 117.1, 118.6 | met |
| pad_cap_n (fF) | at most 150 | 136.4, 138.6 | 125.8, 128.3 | 143.9, 147.0 | 117.2, 118.7 | met |
| pad_cap_p_stretch, pad_cap_n_stretch (fF) | at most 120 | as above | as above | as above | as above | missed at every crossing but ff_hot_rc_high (stretch) |

At ss_hot_rc_low the HBM testbench gives 2.77 V at the gate in a positive zap and 1.00 V in a negative one (limit 4.0 V), with the pad at 10.9 V, one reverse diode at 95.9 % of its breakdown and a reverse stack at 51.3 %.

The pad capacitance is worst at ss_hot_rc_low, because the low resistor corner lowers R_S, which then holds the gate side back least at 1 GHz. Read one pad at a time, the drawing before this change gave 155.8 fF there against 150 fF, and the note "Pad capacitance read one pad at a time" gives the cause and the attempts. The other benches were not repeated on the 2 kV drawing.
