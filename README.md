# despadrx

despadrx is an ESD-protected differential reference-clock input for the SerDes of a SKY130 chip. It takes a 250 MHz clock of 200 mVppd at a common mode of 0.9 to 1.3 V from two low-capacitance pads and delivers a CMOS clock (CLKOUT) with low duty-cycle distortion into 50 fF. Each pad is protected by two stacks of two n+/p-well diodes, one stack to each rail. Every diode sits in its own isolated p-well over deep n-well, so a stack presents roughly half the capacitance of a single diode while every diode still conducts forward during a zap. A series poly resistor and a small secondary diode pair protect the receiver gates, and an RC-triggered NMOS clamp carries the zap current between the rails.

```
              bond pad (50 fF, outside)
PADP ──┬─ esd_network ─ INP ──┬──────────────────────────────┐
       │  D1 D2 up, D3 D4 down├─ test_switch ─ ATBP           │
       │  R_S, secondary pair │                        rx_input_pair ─ rx_gain_stage ─ rx_mirror_stage ─ out_buffer ─ CLKOUT
PADN ──┴─ esd_network ─ INN ──┼─ test_switch ─ ATBN           │      + rx_front                                        │
                              └──────────────────────────────┘                                        test_switch ─ ATBP
TM[1:0] ─ mode_decoder ─ receiver and switch enables          rx_bias ─ tails          rail_clamp between VDD and VSS
```

## Results

The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C). Rows that are not met or not built stand in signoff/pending with their reason.

Every figure in this table comes from one run of `signoff run signoff/despadrx.toml` (the test command below) on the schematic, with kit devices, junction areas and estimated wire loads. The "tt" column is the typical corner, the largest value where a row has two common modes. The "worst" column is the worst over the four corners, and the leakage rows are taken at 105 C and 1.98 V at every process corner.

| Row | Limit | tt | Worst (where) | Bench | Source |
|---|---|---|---|---|---|
| function_tt: output periods in the last 20 input periods, vcm 1.1 V | 20 | 20 | 20 (tt) | clock | schematic |
| function_corners: the same at vcm 0.9 and 1.3 V | 20 | 20 | 20 (every corner) | clock | schematic |
| pad_cap_p: PADP, bond pad excluded, 1 GHz | at most 150 fF | 81.7 fF | 89.9 fF (ss_hot, vcm 1.3 V) | cpad | schematic |
| pad_cap_n: PADN, bond pad excluded, 1 GHz | at most 150 fF | 81.0 fF | 89.9 fF (ss_hot, vcm 1.3 V) | cpad | schematic |
| pad_cap_p_stretch, pad_cap_n_stretch | at most 120 fF | 81.7 fF | 89.9 fF (ss_hot, vcm 1.3 V) | cpad | schematic |
| hbm_pos_p: gate to VSS, positive 2 kV zap on PADP | at most 4.0 V | 3.05 V | 3.21 V (ss_hot) | hbm | schematic |
| hbm_neg_p: gate to VSS, negative zap on PADP | at most 4.0 V | 0.89 V | 0.96 V (ss_cold) | hbm | schematic |
| hbm_pos_n: gate to VSS, positive zap on PADN | at most 4.0 V | 3.05 V | 3.21 V (ss_hot) | hbm | schematic |
| hbm_neg_n: gate to VSS, negative zap on PADN | at most 4.0 V | 0.89 V | 0.96 V (ss_cold) | hbm | schematic |
| leak_pad_p: into PADP's network in leakage test | at most 100 nA | 0.43 nA | 0.60 nA (ff) | leak | schematic |
| leak_pad_n: into PADN's network in leakage test | at most 100 nA | 0.39 nA | 0.39 nA (ff) | leak | schematic |
| leak_clamp: through the rail clamp | at most 5 uA | 0.038 uA | 0.051 uA (ff) | leak | schematic |
| offset_sigma: input-referred, untrimmed, 30 fixed-seed samples | at most 3 mV | 2.03 mV | (tt only) | offset | schematic |
| dcd: duty-cycle distortion, 250 MHz, 200 mVppd | at most 3 % | 0.27 % | 1.17 % (ss_cold, vcm 1.3 V) | clock | schematic |
| power: at typical | at most 3 mW | 1.03 mW | (tt only) | clock | schematic |
| model_delay: model against transistors | at most 10 % | not built | | model | pending |
| logic_bench, logic_reset | 0 | not built | | logic | pending |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | slack at least 0, no violation | not built | | flow | pending |

The project adds rows of its own for the modes with the receiver off and for the clamp's power-up.

| Row | Limit | tt | Worst (where) | Bench | Source |
|---|---|---|---|---|---|
| idd_leak_test: supply current in leakage test | at most 10 uA | 0.002 uA | 0.37 uA (ff_hot) | idle | schematic |
| idd_power_down: supply current in power-down | at most 10 uA | 0.002 uA | 0.37 uA (ff_hot) | idle | schematic |
| clkout_leak_test, clkout_power_down: CLKOUT held low | within 0.1 V of VSS | 0.2 uV | 0.12 mV (ff_hot) | idle | schematic |
| clamp_power_up_settled: clamp current after power-up | at most 5 uA | 0.005 uA | 0.054 uA (ff_hot) | clamp | schematic |
| clamp_power_up_supply: supply shortfall after power-up | at most 10 mV | 0.54 mV | 0.72 mV (ff_hot) | clamp | schematic |

The specification asks for pad capacitance, offset and duty-cycle distortion on the extracted core. The core is not drawn yet, so these figures are from the schematic, and the extracted rows stand open in signoff/pending.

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

## Tools

You need ngspice 45, Tcl 8.6, GNU make, patch and the SKY130 kit (sky130A) under PDK_ROOT. The project also needs `signoff`, the sign-off tool installed on this machine. It simulates the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Running

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at tt with the 250 MHz clock, printing every figure of the clock bench (`CORNER=ss_cold` picks another corner) |
| `make check` | the project's tests, then `signoff run` on every configuration in signoff/ |

`make check` is the test command that continuous integration runs.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block and the top level, despadrx.spice |
| benches/ | ngspice testbenches: clock, cpad, hbm, leak, offset, idle |
| scripts/ | the clock bench's duty-cycle and period measurement |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement script and of the well model's units, test cases and planted faults |
| doc/ | design review, offset test procedure and notes on design failures |
