# despadrx

despadrx is an ESD-protected differential reference-clock input for the SerDes of a SKY130 chip. It takes a 250 MHz clock of 200 mVppd at a common mode of 0.9 to 1.3 V from two low-capacitance pads and delivers a CMOS clock (CLKOUT) with low duty-cycle distortion into 50 fF. Each pad is protected by two stacks of two n+/p-well diodes, one stack to each rail. Every diode sits in its own isolated p-well over deep n-well, so a stack presents roughly half the capacitance of a single diode while every diode still conducts forward during a zap. A series poly resistor and a small secondary diode pair protect the receiver gates, and an RC-triggered NMOS clamp carries the zap current between the rails. Two neutralization capacitors cancel the first input pair's Miller capacitance, so the series resistor can be large enough to keep the gate side's capacitance off the pads at 1 GHz without slowing the clock at the gates. The pad networks are drawn to carry a 2 kV zap, and the resistance of every contact and metal square of their zap paths is counted from the drawing and simulated with the kit's resistor models.

The drawn core holds both pad networks and the first input pair, a common-centroid pair in two rows (ABBA and BAAB) with a dummy at each row end. Everything else is a schematic.

```
                 bond pad (50 fF, outside)
        ┌───────────── core (drawn) ─────────────┐
PADP ───┤ esd_network ─ INP ─┐                   │
        │  D1 D2 up, D3 D4   ├─ rx_input_pair ───┼─ rx_front ─ rx_gain_stage ─ rx_mirror_stage ─ out_buffer ─ CLKOUT
PADN ───┤ esd_network ─ INN ─┘                   │                                                              │
        └───┬────────┬───────────────────────────┘                                               test_switch ─ ATBP
            │        └ INP, INN ─ test_switch ─ ATBP, ATBN
            └ esd_wells (isolated-well junctions and R_S poly, not extracted), zap_path (counted contacts and metal), rail resistance
TM[1:0] ─ mode_decoder ─ receiver and switch enables      rx_bias ─ tails      rail_clamp between VDD and VSS
```

## Results

The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C). Rows that are not met or not built stand in signoff/pending with their reason.

Every figure in the tables below comes from the CI run of this landing, `.ci/run` on a clean clone at commit 1a88a9a on 2026-12-23, whose `make check` ran `signoff run` on both configurations: SIGNOFF OPEN for despadrx, where every failing row stands in signoff/pending, and SIGNOFF PASS for despadrx_core. The later commits of this landing changed only the documents. The datasheet (doc/datasheet.md) gives every row at every corner from the same run. In every bench the core is simulated from its extracted layout (the netlist that `make extracted` writes), and the other blocks are schematics with kit devices, junction areas and estimated wire loads. The stage1 rows run the pair's schematic, because the extracted devices of the core can't be probed. Note that signoff's own table says "on the schematic" for every row of this configuration of kind models, although each deck holds the extracted core. The "tt" column is the typical corner, the larger value where a row has two common modes. The "worst" column is the worst over the four corners, and the leakage rows are taken at 105 C and 1.98 V at every process corner.

| Row | Limit | tt | Worst (where) | Bench | Source |
|---|---|---|---|---|---|
| function_tt: output periods in the last 20 input periods, vcm 1.1 V | 20 | 20 | 20 (tt) | clock | extracted core |
| function_corners: the same at vcm 0.9 and 1.3 V | 20 | 20 | 20 (every corner) | clock | extracted core |
| pad_cap_p: PADP, bond pad excluded, 1 GHz | at most 150 fF | 132.9 fF | 140.6 fF (ss_hot, vcm 1.3 V) | cpad | extracted core |
| pad_cap_n: PADN, bond pad excluded, 1 GHz | at most 150 fF | 133.1 fF | 140.6 fF (ss_hot, vcm 1.3 V) | cpad | extracted core |
| pad_cap_p_stretch, pad_cap_n_stretch | at most 120 fF | 133.1 fF | 140.6 fF (ss_hot, vcm 1.3 V), missed | cpad | extracted core |
| hbm_pos_p: gate to VSS, positive 2 kV zap on PADP | at most 4.0 V | 2.85 V | 2.97 V (ss_cold) | hbm | extracted core |
| hbm_neg_p: gate to VSS, negative zap on PADP | at most 4.0 V | 1.14 V | 1.24 V (ss_cold) | hbm | extracted core |
| hbm_pos_n: gate to VSS, positive zap on PADN | at most 4.0 V | 2.85 V | 2.97 V (ss_cold) | hbm | extracted core |
| hbm_neg_n: gate to VSS, negative zap on PADN | at most 4.0 V | 1.14 V | 1.24 V (ss_cold) | hbm | extracted core |
| leak_pad_p: into PADP's network in leakage test | at most 100 nA | 0.55 nA | 0.66 nA (ff_hot) | leak | extracted core |
| leak_pad_n: into PADN's network in leakage test | at most 100 nA | 0.54 nA | 0.54 nA (ff_hot) | leak | extracted core |
| leak_clamp: through the rail clamp | at most 5 uA | 0.075 uA | 0.10 uA (ff_hot) | leak | extracted core |
| offset_sigma: input-referred, untrimmed, 30 fixed-seed samples | at most 3 mV | 1.74 mV | (tt only) | offset | extracted core |
| dcd: duty-cycle distortion, 250 MHz, 200 mVppd | at most 3 % | 0.37 % | 0.91 % (ss_cold, vcm 1.3 V) | clock | extracted core |
| dcd_mismatch: the same in every one of 30 fixed-seed samples, vcm 1.1 V | at most 3 % | 2.39 % (sample 2) | (tt only) | clock | extracted core |
| power: at typical | at most 3 mW | 1.30 mW | (tt only) | clock | extracted core |
| core_pad_cap_p: the core's PADP port alone, 1 GHz (signoff/despadrx_core.toml) | at most 150 fF | 122.5 fF | 132.2 fF (ss_hot, vcm 1.3 V) | core_cap | extracted core |
| model_delay: model against the whole circuit, mean delay from the pads' rising crossing to CLKOUT | at most 10 % | 1.25 % (model 1431 ps, transistors 1414 ps) | 1.25 % (tt) | model | model against extracted core |
| logic_bench: failures of the self-checking bench around the model | 0 | 0 | (no corner) | logic | model and decoder RTL |
| logic_reset: unknown outputs from power-up | 0 | 0 | (no corner) | logic | model and decoder RTL |
| flow_setup_slow, flow_hold_slow: slack at the flow's slow view, 5 % derate | at least 0 ns | 4.311 ns, 1.117 ns | (the flow's own views) | flow | decoder RTL, routed |
| flow_setup_fast, flow_hold_fast: slack at the flow's fast view, 5 % derate | at least 0 ns | 5.421 ns, 0.396 ns | (the flow's own views) | flow | decoder RTL, routed |
| flow_violations: routing, antenna and DRC violations | 0 | 0 | (the flow's own views) | flow | decoder RTL, routed |

The model's delay error is 0.73 % at ss_cold, 0.18 % at ss_hot and 1.25 % at ff_hot. The whole circuit's delay runs from 1293 ps (ff_hot) to 1779 ps (ss_hot), and about a third of it is the R_S pole, whose time constant is 583 to 815 ps because the wide first pair and the secondary diodes load the gate node.

Each planted fault is a patch that signoff applies to a copy of the project, and each was caught in the same run.

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| clamp_trigger_reversed | the clamp's RC trigger wired the wrong way round | leak_clamp | 1.7 A through the clamp at ff_hot |
| mirror_inputs_crossed | the second stage's outputs crossed on their way to the mirror stage in the top level | model_delay | 53 to 60 % delay error over the four corners |
| mode_decoder_bits_swapped | the two test-mode bits swapped in the RTL's input-switch term | logic_bench | 28 failures |
| esd_wells_merged (despadrx_core.toml) | the p-wells of D1 and D2 drawn as one | lvs | PADP and MUPP shorted, PADN and MUPN shorted |

### ESD

despadrx withstands a 2 kV human-body-model zap on either pad against VSS, against VDD and against the other pad, in both polarities, as simulated on the unpowered part with the extracted core, the zap path's contacts and metal counted from the drawing (`make zap`) as the kit's resistor models, each diode's spreading resistance and the substrate resistance of every well junction. Every gate of the first pair stays within 4.0 V of every other terminal of its device with at least 0.3 V of margin, and every stack stays below 80 % of its breakdown in reverse. One diode of a reverse stack reaches its breakdown knee in a positive zap (rows hbm_reverse and hbm_pins_reverse, below). The project's own rows, from the same run:

| Row | Limit | tt | Worst (where) | Bench | Source |
|---|---|---|---|---|---|
| hbm_margin_pos_p, hbm_margin_pos_n: gate to VSS, positive zaps | at most 3.7 V | 2.85 V | 2.97 V (ss_cold) | hbm | extracted core |
| hbm_margin_neg_p, hbm_margin_neg_n: gate to VSS, negative zaps | at most 3.7 V | 1.14 V | 1.24 V (ss_cold) | hbm | extracted core |
| hbm_pair: a first-pair gate to its source, drain or bulk, pad-to-VSS zaps | at most 4.0 V | 2.85 V | 2.97 V (ss_cold) | hbm | extracted core |
| hbm_pins_pair: the same, PADP against VDD and against PADN | at most 4.0 V | 2.80 V | 2.91 V (ss_cold) | hbm_pins | extracted core |
| hbm_stack_reverse: a reverse stack against its two diodes' breakdown at the corner | at most 80 % | 53.4 % | 78.4 % (ss_hot) | hbm | extracted core |
| hbm_pins_stack_reverse: the same, PADP against VDD and against PADN | at most 80 % | 53.4 % | 78.4 % (ss_hot) | hbm_pins | extracted core |
| hbm_reverse: one diode in reverse against its breakdown at the corner | at most 80 % | 97.7 %, missed | 99.5 % (ss_cold), missed | hbm | extracted core |
| hbm_pins_reverse: the same, PADP against VDD and against PADN | at most 80 % | 97.9 %, missed | 99.5 % (ss_cold), missed | hbm_pins | extracted core |

The peak zap current in the testbenches' network is 1.21 A. The pad reaches 16.6 V in a positive zap at ss_hot and -14.7 V in a negative one, and VSS_SEC falls to -0.85 V. The counted zap path of each stack is 7.3 ohm at typical and 10.2 ohm at the high resistor corner and 105 C, each with 2.46 ohm of diode spreading, and every stack-path metal carries 1.33 A at no more than 22.3 MA/cm2 (`make zap` on the drawing of commit 1a88a9a, counted from the drawing; the section on zap paths below gives the figures). The test zap_count holds the negative zap's simulated pad voltage to the count's prediction within 10 % at ss_hot (1.0 % apart in the CI run), which shows that no well junction carries the zap current past the counted path.

hbm_reverse and hbm_pins_reverse are out of reach and stand in signoff/pending: MDN carries several times D4's capacitance to VSS, so D4 takes the pad's excursion until its knee, and holding it below 80 % at the slow corners would need a stack of about 4 ohm, which the pad capacitance can't afford. The note "Reverse voltage across one diode of a stack" in doc/failures/ gives the analysis and three recorded attempts.

### Other rows of the project's own

The project adds rows of its own for the first stage's headroom, for the modes with the receiver off, for the clamp's power-up and for the duty cycle's spread under mismatch.

| Row | Limit | tt | Worst (where) | Bench | Source |
|---|---|---|---|---|---|
| stage1_pair_margin: first pair above its saturation voltage | at least 0.1 V | 0.71 V | 0.52 V (ss_hot, vcm 1.3 V) | stage1 | schematic |
| stage1_tail_margin: first tail above its saturation voltage | at least 0.05 V | 0.17 V | 0.16 V (ff_hot, vcm 0.9 V) | stage1 | schematic |
| idd_leak_test: supply current in leakage test | at most 10 uA | 0.004 uA | 0.72 uA (ff_hot) | idle | extracted core |
| idd_power_down: supply current in power-down | at most 10 uA | 0.004 uA | 0.72 uA (ff_hot) | idle | extracted core |
| clkout_leak_test, clkout_power_down: CLKOUT held low | within 0.1 V of VSS | 0.2 uV | 0.12 mV (ff_hot) | idle | extracted core |
| clamp_power_up_settled: clamp current after power-up | at most 5 uA | 0.007 uA | 0.11 uA (ff_hot) | clamp | extracted core |
| clamp_power_up_supply: supply shortfall after power-up | at most 10 mV | 0.69 mV | 0.91 mV (ff_hot) | clamp | extracted core |
| duty_sigma (stretch): sigma of the duty cycle over the 30 samples | at most 0.8 % | 0.94 %, missed | (tt only) | clock | extracted core |

The pad capacitance stretch rows and duty_sigma are missed and stand in signoff/pending. The pad networks drawn for 2 kV carry more contacts and metal than the first drawing (notes "Pad capacitance of the first 2 kV drawing" and "Zap-path metal over the density rule in the count"), and the pad networks alone, with the gate side held off by a very large R_S, read 128.6 fF at ss_hot_rc_low. The kit's MIM model draws mismatch of its own, so the two neutralization capacitors shift the fixed-seed draws of the devices after them, and the mismatch rows now run a different set of 30 samples. With the same circuit on the earlier draws (plain capacitors in their place) the duty sigma reads 1.09 %, the worst dcd_mismatch sample 2.74 % and the offset sigma 1.94 %. The note "Duty-cycle spread under mismatch" gives the four recorded attempts at the duty sigma on the earlier drawing. The core's netlist takes Magic's linear well capacitances out, because esd_wells models the same junctions.

The pad capacitance is read one pad at a time (benches/cpad.sp). The pad under test is driven through its 50 ohm source, the other pad stays on its own 50 ohm source and 50 fF bond pad at the same common mode, and the figure is the imaginary part of the driven pad's admittance over 2 pi f at 1 GHz, without the bond pad. Half of a signal on one pad is common mode, for which the tail follows the gates and bootstraps the pair's gate-source capacitance, so the gate side's common-mode pole lies near 1 GHz, where R_S holds it back least. R_S is therefore 2.9 kohm, and a 10 fF MIM capacitor from each gate to the other side's drain (in rx_front) cancels the pair's Miller capacitance for the differential signal, so the gate amplitude at 250 MHz is about what a 2.4 kohm R_S gave without them. The note "Pad capacitance read one pad at a time" gives the attempts.

The crossing runs outside CI (slow and cold, fast and hot at the low supply, and passives against transistors) are recorded in doc/crossings.md for the earlier drawing, where every binding row was met. On the drawing of commit 1a88a9a the pad capacitance was run again at all four crossings and the HBM bench at ss_hot_rc_low (ss, 1.62 V, 105 C, low resistors and capacitors), one bench at one corner with `signoff sim crossings/despadrx_crossings.toml`. The pad capacitance is worst at ss_hot_rc_low, 147.0 fF at 1.3 V common mode (limit 150 fF), and the positive zap's gate reads 2.77 V there, the negative one's 1.00 V. The other benches were not repeated at the crossings, and signoff/pending says so.

## Ports

| Port | Direction | Function |
|---|---|---|
| PADP, PADN | analog inout | clock pads, each behind its own ESD network |
| CLKOUT | output | CMOS clock, high while PADP is above PADN, drives 50 fF |
| ATBP, ATBN | analog inout | analog test bus |
| TM1, TM0 | input | static test-mode pins at VDD levels |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Modes

| TM1 TM0 | Mode | Receiver | Switches | CLKOUT |
|---|---|---|---|---|
| 00 | mission | on | all open | clock |
| 01 | leakage test | off | INP to ATBP, INN to ATBN | held low |
| 10 | offset test | on | CLKOUT to ATBP | the level that a tester reads on ATBP |
| 11 | power-down | off | all open | held low |

In leakage test a tester forces each ATB line and measures the current into the pad network behind the series resistor. The offset test procedure is given in doc/offset_test.md.

## The drawn core

layout/core.tcl draws the core in Magic (`make layout`, about 10 s) and writes build/layout/core.gds, which is never committed. The stack diodes are painted directly, and R_S, the secondary pair, the bleeders and the input pair come from the kit's device generators. The core is 76 x 103 um. doc/core_layout.png shows it, drawn by `make picture` from that GDS.

![core layout](doc/core_layout.png)

| Part | Drawn as |
|---|---|
| D1, D4 (on the pad) | five 0.5 x 8.5 um n+ fingers with one licon column each, 0.315 um from six 1.27 um p+ bars with four columns each |
| D2, D3 | five 0.59 x 8.5 um n+ fingers with two licon columns each, 0.27 um from the same bars |
| isolated p-wells | 13.53 x 9.18 um, one for each stack diode |
| deep n-wells | one 29.97 x 11.24 um well for D1 and D2 on MUP, one 15.59 x 11.24 um well each for D3 (on its network's VDD_ESDP or VDD_ESDN) and D4 (on MDN) |
| zap-path metal | a strip over every finger and bar in eight pieces, each as wide as the current it carries at 22 MA/cm2: met3 over met1 and met2 via islands on D1 and D4, met1 over met2 on the anodes of D2 and D3 beside cathode rails that narrow to 0.35 um; a 7.6 um pad trunk on met1, met2 and met3 between the rows; an 8.1 um MUP bus on the same three layers; MDN collected on met3 over D3 and carried west to an 8.1 um block under D4; VDD collected on met3 over D2 and carried on a 12.9 um met4 route to the network's own port; VSS collected on met1, met2 and met3 under D3 |
| R_S | three 1 x 20 um res_generic_po segments in series, 2.9 kohm |
| secondary pair | one 0.5 x 14 um finger each, its ring 0.34 um away and contacted on all four sides |
| bleeders | five 0.35 x 14 um res_high_po segments in series each, MUP to VDD_SEC and MDN to VSS_SEC, east of the secondary pair, 74.5 kohm at tt with their heads (69 to 86 kohm over the corners) |
| guard rings | a 0.8 um p+ ring on VSS_SEC 1 um outside the networks, and a 1 um n-well ring on VDD_SEC 3.5 um outside them, between the ESD half and the pair, tied on met3 across the gap |
| ESD half | under the kit's substrate-isolation marker up to the p+ ring, so its substrate is the net VSS_SEC, apart from the receiver's VSS |
| first pair | 32/0.8 um a device, four 8 um fingers in two rows, A B B A over B A A B, one dummy at each row end, drains at the row ends and in the other row's middle |

Every metal of a stack path carries the 1.33 A peak of a 2 kV zap at no more than 25 MA/cm2 in the count of `make zap` (22.3 MA/cm2 at most as drawn). The licons set the split, so each bar carries a sixth of its diode's current and each finger a fifth. met1 takes a strip's current from the mcons and hands it to met2 only slowly, so stacked met1 and met2 keep about 63 % of it on met1 along the whole strip, even with a via1 row every 0.32 um. The strips of D1 and D4 therefore carry their current on met3 alone, and the met1 and met2 under them are islands 0.95 um long that only lift it from the mcons. The anode strips of D2 and D3 lie under a met3 plate of the other terminal and are sized for met1's share. Anode and cathode strips of one diode lie side by side and never over each other, and the strips of D1 and D4 are only as wide as the current left in them, to keep their coupling off the pad. The marker is no mask, so in silicon the ESD half and the receiver share one substrate. The p+ ring is the ESD half's substrate contact, and the top level joins VSS_SEC to the ESD ground through its metal.

| Deep n-well | Gap to the p+ ring |
|---|---|
| D1 and D2 (shared) | 2.0 um on its west side, 10.6 um on its outer side, 22.0 um on its east side |
| D4 | 2.0 um on its west side |
| D3 | 14.5 um on its east side |

Each network's lower row faces the other network's, with no ring between them. The p+ ring is 55.6 x 97.6 um outside and the n-well ring 61 x 103 um.

Each pad network's stacks have a pair of rail ports of their own, and the secondary pair, the bleeders and the guard rings share two more. The top level places each path's counted resistance at its port and joins the two networks' rails only on the way to the clamp, so a zapped stack's contact drop never lifts the other network's rail.

| Core port | Metal | Carries |
|---|---|---|
| VDD_ESDP, VDD_ESDN | 12.9 um met4 | the network's D2 cathodes and its D3's deep n-well tie |
| VSS_ESDP, VSS_ESDN | 13.6 um met3 | the network's D3 anodes |
| VDD_SEC | 1 um met2 | both secondary p-diodes' n-well rings, the MUP bleeders and the n-well guard ring |
| VSS_SEC | met1 on the p+ ring | both secondary n-diodes' rings, the MDN bleeders and the p+ guard ring |

Each stack port and each pad port is labelled across the whole width of the metal that carries the zap current into it (the pad trunk's 7.6 um of met3 for PADP and PADN), so that a count taken from the labels sees no crowding at the port. The pad ports are on met3, because a pin on met2 leaves most of the current on met2 at the pin's edge, 40.7 MA/cm2 in the count of the earlier drawing.

Magic extracts no isolated-well or deep n-well junction and gives R_S's res_generic_po no capacitance, so esd_wells carries those junctions and R_S's poly capacitance beside the core, with the drawn sizes. The bleeders need no estimate there, because the kit's res_high_po model holds its own poly-to-substrate capacitance on its third terminal (VSS_SEC). The test drawn_wells measures the wells and R_S's bodies in the GDS, tells the bleeders' bodies apart by their p+ poly implant, and fails when esd_wells differs by more than 2 %.

Magic's extraction names devices X0, X1 and so on and gives the kit diodes no rs_int. `make extracted` runs `signoff extract` and then scripts/core_netlist.tcl, which merges each diode's fingers, gives it its schematic name (Xesdp.XD1) and the schematic's rs_int, and takes Magic's linear well capacitances out of the extracted capacitors, since esd_wells models those junctions. The netlist is written to build/core/core.spice, which the sign-off configurations simulate. The pair's eight fingers stay separate devices, each with its own mismatch draw. Every bench sources benches/kit_diodes.ctl, the one place for the diode workarounds, and an altermod there that finds no instance is an ngspice error, which voids the run.

### Zap paths

`make zap` counts every zap path of the drawn core from its GDS (scripts/zap_path.py). For each pad it follows the upper stack (pad port, D1, MUP, D2, VDD_ESD port), the lower stack (VSS_ESD port, D3, MDN, D4, pad port) and both secondary diodes (IN to VDD_SEC, VSS_SEC to IN). The diodes are found by their diffusion and wells and named by the nets of their terminals, so the count follows the drawing wherever its parts are placed. Each net between two ends is meshed and solved as a resistor network, with every diode terminal taken as one node under its licons and every port as its pin shape. The diodes' spreading resistance (rs_int over area in esd_network) is added to the totals.

The report goes to build/zap/report.txt, one "name = number" line a figure.

| Figure | Meaning |
|---|---|
| `_cuts`, `_equivalent` | cuts of each kind that carry current, and the number of them in parallel that gives the same resistance |
| `_squares` | equivalent squares of each metal, its share of the dissipated power over its sheet resistance |
| `_ohm_typical_27c`, `_high_27c`, `_high_105c` | resistance with the kit's typical and high resistor figures, the last at the ss_hot temperature |
| `_counted_ohm_*`, `_total_ohm_*` | whole path without and with the spreading resistance |
| `_max_ma` | largest current in one cut at 1.33 A, beside the kit's 2 kV cell at 0.8 mA a licon |
| `_peak_ma_cm2` | at 1.33 A, the mean density across the most loaded section of each metal, marked over 25 MA/cm2 |

The count of the drawing at commit 1a88a9a, pad P (pad N counts the same):

| Path | Typical, 27 C | High, 27 C | High, 105 C | Spreading | Worst metal at 1.33 A | Largest current a cut at 1.33 A |
|---|---|---|---|---|---|---|
| upper stack, PADP to VDD_ESDP | 7.33 ohm | 9.85 ohm | 10.21 ohm | 2.46 ohm | 22.2 MA/cm2, met3 of MUPP | 2.4 mA a p+ licon, 11.3 mA an n+ licon, 19.0 mA a via2 |
| lower stack, VSS_ESDP to PADP | 7.28 ohm | 9.79 ohm | 10.13 ohm | 2.46 ohm | 22.2 MA/cm2, met3 of MDNP | 2.4 mA a p+ licon, 11.2 mA an n+ licon, 18.9 mA a via2 |
| secondary p-diode, INP to VDD_SEC | 42.9 ohm | 56.1 ohm | 61.3 ohm | 11.1 ohm | carries a few mA | |
| secondary n-diode, VSS_SEC to INP | 76.6 ohm | 89.3 ohm | 93.5 ohm | 51.6 ohm | carries a few mA | |

Each stack path crosses 1248 licons on p+ and 375 on n+. The kit's own 2 kV ESD cell runs its licons near 0.8 mA a cut and its metal near 5 MA/cm2.

`make zap` also writes circuits/zap_path.spice, the block zap_path that the top level places at the core's rail ports: each network's upper and lower stack as its own chain of the kit's resistor models from its rail port (UPPER_P, LOWER_P, UPPER_N, LOWER_N) to the VDD or VSS rail, and the secondary diodes' paths from VDD_SEC and VSS_SEC, which both networks share, so that the larger of the two pads' paths is written. The models follow the corner and the temperature. The core's simulated netlist must match its drawing device for device and can hold no resistor, so each stack's count sits at its rail port rather than beside each diode. The test zap_path fails when the committed file differs from what the script writes from build/layout/core.gds, so run `make zap` after every layout change. Note that the squares are counted on drawn widths, while the kit's metal models narrow met1 and met2 by 0.039 um (0.064 um at the high corner).

## The model

model/despadrx.sv is a real-number SystemVerilog model of the receiver that Icarus runs. Its inputs are the two pad voltages as reals and TM1, TM0, and its outputs are CLKOUT, the receiver enable and the three switch states. It instantiates the decoder's RTL, so CLKOUT is held low in leakage test and power-down, and in offset test it reaches ATBP through the output switch.

| Parameter | Unit | Meaning |
|---|---|---|
| rs_pole_ps | ps | time constant of R_S with the capacitance behind it, a single pole from the pad differential to the gate differential |
| offset_mv | mV | input-referred offset, the gate differential at which CLKOUT toggles |
| front_rise_ps, front_fall_ps | ps | first stage, from the toggle point to its output's zero crossing |
| gain_rise_ps, gain_fall_ps | ps | second stage, zero crossing to zero crossing |
| mirror_rise_ps, mirror_fall_ps | ps | mirror stage, from its input's zero crossing to the buffer's switching point |
| buffer_rise_ps, buffer_fall_ps | ps | output buffer into 50 fF, from its switching point to half the supply |

The gate differential follows dv/dt = (vd - v) / rs_pole_ps, stepped exactly for pads that are linear between updates. CLKOUT rises the sum of the rise delays after v passes offset_mv upwards and falls the sum of the fall delays after it passes downwards, so the rise and fall sums set the duty-cycle distortion.

The model bench (benches/model.tcl, bench `model`) derives every parameter at each corner from block simulations of the same netlists: the pad networks with the first stage behind them and the second stage as load, the second stage into the mirror stage, the mirror stage into the buffer, and the buffer into 50 fF and the output switch. Each block after the first is driven by the waveform that the block before it gave, and each block's DC sweep gives its toggle point and gain, from which the input-referred offset is worked. The pole comes from the pad-to-gate delay d at 250 MHz as tan(wd)/w. The first stage's delays are counted from the toggle point, so the offset is not counted twice. The bench then runs the model in Icarus (benches/model_tb.sv) and the whole circuit in ngspice on the clock bench's stimulus and prints delay_error_pct, the difference of the two mean delays from the pads' rising zero crossing to CLKOUT's next rising edge at half the supply, over the transistors' delay. It also prints both delays, both duty cycles and every parameter. scripts/waveform.tcl holds the crossing and delay measurements, which the tests waveform and model hold to known answers.

## The decoder

rtl/mode_decoder.sv is the decode that circuits/mode_decoder.spice builds from kit cells, rx_en = not TM0, in_sw_en = TM0 and not TM1, out_sw_en = TM1 and not TM0, each with its complement. The circuit simulations keep the hand-instanced cells, and a test shows that both give the same six outputs for all four codes.

scripts/flow.tcl takes the RTL through the stock OpenROAD flow on sky130hd (bench `flow`, or `make flow` into build/flow). The die is fixed at 50 x 50 um, because the flow's own core for six cells is too narrow for the power grid's straps. The decoder has no clock, so flow/mode_decoder.sdc times its paths against a 10 ns virtual clock with 2 ns of input and output delay and a 5 % derate. The routed design is timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views, the nearest ones that the kit has to the supply and temperature extremes.

## Tools

You need ngspice 45, Tcl 8.6, Magic, KLayout's Python module and NumPy (under PYTHON_EXE), Icarus Verilog 13, GNU make, patch, the SKY130 kit (sky130A) under PDK_ROOT and OpenROAD-flow-scripts under FLOW_HOME, with the OpenROAD, Yosys and KLayout that it calls. The project also needs `signoff`, the sign-off tool installed on this machine. It checks the core's DRC and LVS, simulates the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Running

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at tt with the 250 MHz clock, printing every figure of the clock bench (`CORNER=ss_cold` picks another corner) |
| `make layout` | draws the core into build/layout/core.gds |
| `make extracted` | extracts the core into build/core/core.spice |
| `make zap` | counts the core's zap paths into build/zap/report.txt and writes circuits/zap_path.spice again |
| `make check` | the project's tests, then `signoff run` on every configuration in signoff/ |
| `make crossings` | the crossing corners, outside CI (doc/crossings.md) |
| `make picture` | doc/core_layout.png from the drawn core |
| `make flow` | the decoder through the stock flow into build/flow |
| `make signoff` | `signoff run` on every configuration, recording the commit beside each report |
| `make datasheet` | the datasheet's plots and generated tables from the last sign-off run (installs matplotlib from PyPI into build/venv) |

`make check` is the test command that continuous integration runs.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, the core (core.spice) and the top level (despadrx.spice) |
| layout/ | the core's Magic script |
| model/ | the real-number model |
| rtl/ | the decoder's RTL |
| flow/ | the decoder's constraints and the timing script of the routed design |
| benches/ | ngspice testbenches (clock, cpad, hbm, hbm_pins, leak, offset, idle, clamp, stage1, core_cap), the diode workarounds that each sources, the zap figures that both HBM benches take, and the model bench with its Icarus testbench |
| scripts/ | the clock bench's duty-cycle measurement, the waveform measurements, the core netlist's naming, the well measurement, the zap-path count, the layout picture and the flow script with its report readers |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing-corner configuration, which CI does not run |
| tests/ | tests of the measurements, the well units, the drawn wells, the core netlist, the zap-path count and the zap figures, with test cases and planted faults |
| doc/ | datasheet with its plots, design review, offset test procedure, crossing results and notes on design failures |
