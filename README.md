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

The table holds every row of the specification. Figures are at the typical corner (tt, 1.8 V, 27 C) unless the row says otherwise, and each names the run that made it. The corners are tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C). No layout is drawn yet, so every figure comes from the schematic, with junction areas and estimated wire loads. Rows that are not met stand in signoff/pending with their reason.

RESULTS_TABLE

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

Set up the limits once with `make lock`, which copies the locked limits beside the configuration. Then:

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
