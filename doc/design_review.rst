Design review
=============

The plan of despadrx was reviewed before any design work, by reading and by hand calculation from the kit's model files, with the aim of breaking it. Each finding below is a case that fails on the plan as first written. The plan was changed for each, and the last column names the bench, row or test that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Mission mode at ss_cold (1.62 V, -40 C). The second stage leaves the mirror stage's gates near 1.43 V while a pfet_01v8 diode needs 1.25 to 1.35 V of source-gate voltage, so the mirror stage's nfet pair sits deep in triode. CLKOUT stalls or its edges move by about 350 ps.
     - Mirror load made of pfet_01v8_lvt, second-stage load drop of about 0.5 V to lower the mirror stage's input common mode, every mirror-stage device kept 0.1 V above its saturation voltage at ss_cold and ff_hot.
     - clock bench at every corner, which prints the mirror stage's saturation margins; rows function_corners and dcd
   * - R2
     - medium
     - tt, either common mode. The mirror stage swings from about 0.4 V to VDD, so against an inverter threshold of 0.85 V the falling edge travels 0.95 V and the rising edge 0.45 V, about 50 ps of skew on one node.
     - The first buffer gate's threshold is set where the duty cycle comes out even. That is up to 0.15 V below the centre of the mirror stage's swing, because the mirror output rises slower than it falls. The node has its own 25 ps line in the duty-cycle budget.
     - row dcd at every corner and both common modes
   * - R3
     - medium
     - ss_cold at 0.9 V common mode. The lvt threshold with its length and body terms is about 0.61 V, so the first-stage tail sits at only 0.12 to 0.15 V against a planned saturation voltage of 0.15 V.
     - The tail is sized for a saturation voltage of 0.08 V or less.
     - clock bench at ss_cold with vcm of 0.9 V, which prints the tail margin; rows function_corners and dcd
   * - R4
     - medium
     - tt mismatch. A 16/0.8 lvt device at 100 uA runs at gm/Id of 8 to 10, so a 2.5 kohm load gives a gain of 2 to 2.4, not 3, and 1 um wide res_high_po loads add 1.5 to 1.8 mV through their head mismatch term. The offset sigma lands at 2.75 to 3.4 mV against 3 mV.
     - Loads of about 3.8 kohm for a gain of 3, at least 2.85 um wide, with gm/Id taken from the model's operating point.
     - row offset_sigma, 30 samples
   * - R5
     - medium
     - ss_hot at 1.62 V and 1.3 V common mode. The isolated well's sidewall makes the upper stack about 59 fF instead of 45 fF, and the pad reaches about 123 fF on the schematic and 130 fF extracted, so the 120 fF stretch fails.
     - Upper stack budgeted at 55 fF with the sidewall counted, compact fingers in square wells, R_S up to 4 kohm, diodes near 85 um of perimeter with the HBM rows checked again, one deep n-well shared by D1 and D2 where that saves capacitance.
     - rows pad_cap_p and pad_cap_n with their stretch rows at every corner and both common modes
   * - R6
     - medium
     - Any corner. A well diode written in units that the simulator does not take carries either no capacitance or 1e12 times too much, and a perimeter under a name that the kit's subcircuit does not know is silently dropped. The pad capacitance rows would then pass falsely or fail for no reason.
     - The units were measured on this machine's ngspice, which does not apply the kit's scale option to diodes: area in um2 under area= and perimeter in um under perim=. esd_network and esd_wells are written so.
     - test well_cap: one 10 x 10 um well whose simulated capacitance must lie within 10 % of the value worked from the kit's cj and cjsw, and two wrong forms (Magic's scaled units, the pj= name) that must fall outside that band
   * - R7
     - medium
     - The planted fault that must move a figure of the model. The model takes its parameters from block simulations of the same netlist, so a slip inside a block moves model and transistors together and model_delay stays met.
     - The fault is a slip in the top netlist that the block simulations do not see. The switch enable first planned for it moves the delay too little (L8), so the second stage's outputs are crossed on their way to the mirror stage instead.
     - fault mirror_inputs_crossed with fails = "spec:model_delay"
   * - R8
     - medium
     - Every corner, positive zap. With an initial condition but no uic, ngspice holds the 2 kV node through the operating point, where the inductor is a short and the trigger capacitor is open. The clamp stays off and VDD climbs to junction breakdown near 12 V.
     - The discharge starts from a transient with uic, an initial condition on the 100 pF alone and no source on VDD, so every other node starts at 0 V as in an unpowered part.
     - rows hbm_pos_p, hbm_neg_p, hbm_pos_n, hbm_neg_n; the HBM bench prints the clamp gate's peak
   * - R9
     - medium
     - ss_hot and ss_cold, mission mode. The stack mid nodes float. At 105 C well leakage pulls MUP to just below the pad and forward-biases D1, and below about 50 C the junction currents are under ngspice's gmin. With its deep n-well on VDD, D4 is also an NPN whose emitter is the pad.
     - Weak bleeders hold MUP near VDD and MDN near VSS, long-channel MOS devices at first and res_high_po resistors since the zap count showed the MOS drain junctions carrying zap current around the stacks (M1). D4's deep n-well is tied to MDN.
     - cpad and leak benches print the DC levels of MUP and MDN at every corner; rows pad_cap_p, pad_cap_n, leak_pad_p, leak_pad_n
   * - R10
     - medium
     - Offset test with the input switches closed. Another block parking ATBP through 1 kohm at 0 V pulls INP down to about 0.45 V, and a 100 kohm park shifts it by about 30 mV.
     - The input switches close in leakage test only. In offset test CLKOUT reaches ATBP through a third transmission gate, and the receiver inputs stay isolated.
     - offset bench, which reads the toggle points on ATBP while ATBN is parked at 0 V through 1 kohm

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - medium
     - Leakage test or power-down. Every tail turns off, stage 2's loads pull both mirror-stage gates to VDD, and a pull-down on the mirror output opens a path from VDD through the diode pfet and both nfets, larger than the mission current. A weak pull-down also lets CLKOUT rise.
     - When disabled, the mirror output and the mirror gate are pulled to VDD, and the first buffer gate is a NAND with the receiver enable, so CLKOUT is held low with no static path.
     - idle bench in modes 01 and 11, rows idd_leak_test, idd_power_down, clkout_leak_test and clkout_power_down
   * - S2
     - medium
     - HBM once the core is drawn. Magic's capacitance extraction gives no wire resistance, so zap-path resistors removed from inside the core would not come back, and a gate voltage of 4.03 V would read as 3.63 V.
     - Every zap-path metal resistor is placed in the top netlist at the core's ports, and only estimated capacitors are removed when the core is drawn.
     - rows hbm_pos_p, hbm_neg_p, hbm_pos_n, hbm_neg_n, run on the top netlist that keeps those resistors

Review of the first landing
---------------------------

The landed schematic was read device by device and run whole on a clean clone before the core was drawn. Every locked row with a bench was met at the four corners. The cases below were found on top of that.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - tt, 30 fixed-seed mismatch samples of the clock bench. The duty cycle spread with a sigma of 1.0 to 1.3 % depending on the draw, so a sample at three sigma shows more than 3 % of duty-cycle distortion although the static offset sigma was only 2.0 mV. Runs with mismatch in one block at a time put most of it on the first pair (1.04 %), then the output buffer (0.48 %), the second stage (0.34 %), the mirror stage (0.30 %) and the first-stage loads (0.17 %).
     - First pair widened to 32/0.8, R_S cut to 2.4 kohm to keep the gate pole, every output buffer device doubled, and the mirror stage run at 300 uA so that its output slews fast enough into the larger buffer at every corner. On the extracted core the duty sigma is 0.92 % and the worst sample 1.87 %. The 0.8 % target stays a stretch row after four recorded attempts, listed in the note on the duty spread.
     - locked row dcd_mismatch; stretch row duty_sigma
   * - L2
     - high
     - The core drawn and extracted. Magic extracts no isolated-well or deep n-well junction, so the extracted core alone drops D1's p-well junction on the pad and the deep n-well junctions on MUP and MDN.
     - esd_wells stays a schematic block beside the drawn core, with the drawn areas and perimeters.
     - test drawn_wells, which measures the wells in the core's GDS and fails beyond 2 %; rows pad_cap_p, pad_cap_n, core_pad_cap_p
   * - L3
     - medium
     - LVS and extraction of the core. The cap_p2ps estimates of R_S's poly are no layout device, and Magic gives resistor poly no capacitance.
     - The estimates moved from esd_network into esd_wells, sized from the drawn resistor length, which the same test holds to the GDS.
     - LVS of the core; test drawn_wells
   * - L4
     - high
     - Every bench on the extracted core. The extracted kit diodes carry only area and perimeter, so they lose rs_int=0 and the leak and HBM stalls come back, and the renumbered devices leave the workarounds with nothing to alter.
     - The core is simulated from the project's own netlist, made by make extracted from Magic's, with each diode's fingers merged, its schematic name given and rs_int=0 set. The diode workarounds are one script that every bench sources, and an altermod that finds nothing is an ngspice error, which voids the run.
     - tests core_netlist and kit_diodes; every bench at every corner
   * - L5
     - low
     - Positive and negative zaps. The primary diodes had no series resistance in the model and the secondary diodes none either, so the pad voltage was optimistic.
     - On-resistance estimates from the drawn geometry (3 ohm a stack, 50 and 190 ohm for the secondary diodes) sit in the zap path at the core's ports, where the primary stacks and the secondary pair now have rails of their own. The HBM bench prints the pad voltage.
     - rows hbm_pos_p, hbm_neg_p, hbm_pos_n, hbm_neg_n
   * - L6
     - high
     - The drawn core's two grounds. The ESD networks' substrate taps and the pair's both touch the substrate, so Magic would join them.
     - The ESD half is drawn under the kit's substrate-isolation marker, so its substrate is the net VSS_SEC, apart from the receiver's VSS.
     - signoff extract of the core (no short); LVS
   * - L7
     - high
     - The clock bench on the extracted core read operating-point probes of the first pair, whose devices are renumbered.
     - Whole-circuit benches probe only devices outside the core. The pair's margin and gain come from the stage1 bench, which runs the pair's schematic.
     - rows stage1_pair_margin and stage1_tail_margin; clock bench at every corner
   * - L8
     - medium
     - The planned model fault, a test-switch enable tied on in mission mode, moves the delay by only 6 to 8 %.
     - A top-level slip with a large and certain effect that no block simulation sees: the second stage's outputs crossed on their way to the mirror stage. CLKOUT inverts and its delay grows by about half a period, 60 % of delay error at tt.
     - fault mirror_inputs_crossed; row model_delay
   * - L9
     - medium
     - The decoder through the stock flow. Seven cells leave a core too small for the grid's strap pairs, so power-grid generation stops.
     - scripts/flow.tcl fixes the die at 50 x 50 um with the core on the site grid, and flow/mode_decoder.sdc times the paths with a virtual clock and input and output delays. The grid error was reproduced with the flow's own floorplan first (note "Power grid too wide for the decoder's core").
     - rows flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast and flow_violations

Review of the drawn core
------------------------

The drawn core, its extraction, the circuits, the model and the documents were read and run again after the core, the model and the logic had landed. The findings below on the zap path are closed. The others of that review (M5 to M10, M12 and M13) concern the receiver's wake-up, idle and range, the jitter estimate, the model and the datasheet, and are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - Zap-path resistance. The top level gave each stack 4 ohm, which left out the diffusion contacts. Counted from the drawing, a stack came to about 16.5 ohm at the high corner, and the negative zap put 4.9 V on the gate at ss_hot and the pads near the reverse stacks' breakdown.
     - scripts/zap_path.py (`make zap`) counts every cut and metal square of each zap path in the core's GDS, solving each net as a resistor network, and writes the count as the kit's resistor models into circuits/zap_path.spice, which the top level places at each network's rail ports. The diodes carry their spreading resistance as rs_int. The pad networks were redrawn with four p+ licon columns a tap bar, and each stack counts about 10.2 ohm at ss_hot with its spreading.
     - test zap_path (a hand-countable layout, the committed netlist against the GDS, the netlist in ngspice against the count); test zap_count; rows hbm_pos_p, hbm_neg_p, hbm_pos_n, hbm_neg_n and the zap rows of M14
   * - M2
     - high
     - Zap-path metal at 1.33 A. The strips ran at up to 185 MA/cm2, the pad trunk at 92 and the VDD_ESD route at 79, against the near 70 MA/cm2 at which aluminium melts under the 2 kV waveform.
     - Every strip, bus and route of the stacks is sized for its share of 1.33 A, D1's and D4's strips carry their current on met3, and the pad ports are met3. The count puts every stack-path metal at 22.3 MA/cm2 or less, against the project's 25.
     - the count's density figures (`make zap`); test zap_path, whose known layout holds the density and current-per-cut figures
   * - M3
     - high
     - The ESD half's substrate. The isolation marker is no mask, and VSS_SEC reached the ESD ground only through a secondary diode's 190 ohm, so a negative zap pulled it to -5.4 V at ss_hot through D4's deep n-well.
     - A p+ guard ring on VSS_SEC surrounds the ESD half and an n-well ring on VDD_SEC lies between it and the pair. The top level joins VSS_SEC to the ESD ground through the ring's counted metal and to the receiver's VSS through an estimated 1.4 kohm of substrate. Each secondary diode carries its own spreading resistance, and each deep n-well junction reaches the ring through its own substrate resistance.
     - the HBM testbenches, which print VSS_SEC, MDN and every well junction's current (VSS_SEC reaches -0.85 V at ss_hot); rows hbm_neg_p and hbm_neg_n
   * - M4
     - medium
     - Pad capacitance counted twice. Magic gives each deep n-well and D1's isolated p-well a linear capacitance, and esd_wells models the same junctions.
     - scripts/core_netlist.tcl takes Magic's linear well capacitance, worked from the drawn areas in esd_wells and Magic's own coefficients, out of the extracted capacitors. The pad capacitance fell by about 8 fF at ss_hot on the first drawing.
     - test core_netlist (round well areas, every other capacitor kept, a capacitor too small and one missing refused); rows pad_cap_p, pad_cap_n and core_pad_cap_p
   * - M11
     - medium
     - A checkout whose path has a capital letter. ngspice lowercased the command that ran the noise summary, so every clock run failed.
     - The clock bench only writes the summary, and its post script names the dominant device.
     - test clock_measure, which runs the post step from folders whose names have capitals
   * - M14
     - medium
     - Zaps other than pad to VSS. No bench zapped a pad against VDD or against the other pad, where the current crosses both pads' stacks and the clamp in series.
     - benches/hbm_pins.sp zaps PADP against VDD (VSS floating) and against PADN (both supplies floating) in both polarities. Both HBM testbenches print each pair device's gate against its source, drain and bulk, every diode's and every stack's reverse voltage against its breakdown at the corner, the peak current and the well currents.
     - rows hbm_pair, hbm_pins_pair, hbm_stack_reverse, hbm_pins_stack_reverse; rows hbm_reverse and hbm_pins_reverse, which are out of reach and stand in signoff/pending (note "Reverse voltage across one diode of a stack")

Review of the hardening plan
----------------------------

The plan for the zap path, the receiver and the clamp was worked through by hand before that work. The findings below on the zap path are closed. H3 and H5 concern the receiver and are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - Negative zap at ss_hot with VSS_SEC joined to the ESD ground by metal. D4's deep n-well junction would lie from the ring straight to MDN, past D3 and its counted contacts, and the pad would read far short of the count, so the bench would pass falsely.
     - Each deep n-well junction reaches the ring through a substrate resistance worked from the drawn gap, and the bleeders are res_high_po resistors, whose poly has no junction. The core's netlist can hold no resistor, so each stack's count sits at its own network's rail port, where no well junction of the other network can reach it.
     - test zap_count: the negative zap's pad on the extracted core against the count at ss_hot (within 10 %), with a shorted substrate resistor that must fail
   * - H2
     - high
     - Pad-to-pad zap at ss_hot. The gate sits about 2 V below VSS_SEC through the secondary n-diode's 190 ohm, the receiver's VDD floats and a drain follows it, so gate to drain reached about -4.5 V while gate to bulk read only -2 V.
     - Every terminal of the pair is held to 4.0 V in every zap. The secondary diodes are 14 um fingers with their ring 0.34 um away on every side, about 52 ohm of spreading for the n-diode.
     - rows hbm_pair and hbm_pins_pair
   * - H4
     - high
     - Positive zap at ss_hot against the plan's own budget. Plain resistors do not follow temperature, and the gate would reach 4.3 to 4.4 V.
     - The count is written as the kit's resistor models, which follow the corner and the temperature, and the clamp is widened to 6000 um. The gate keeps at least 0.3 V of margin to 4.0 V.
     - rows hbm_margin_pos_p, hbm_margin_neg_p, hbm_margin_pos_n, hbm_margin_neg_n (at most 3.7 V)

Findings on the landed 2 kV drawing
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - ss_hot_rc_low, one pad driven, the other on its source: 155.8 fF, because the low R_S passes the gate side.
     - R_S of 2.9 kohm, 10 fF neutralization capacitors.
     - cpad, one pad at a time; crossing rows pad_cap_p, pad_cap_n
   * - P2
     - low
     - Mission entered from power-down or leakage test: CLKOUT stays high for up to 75 ns.
     - The datasheet's Modes and the offset test give the wake-up.
     - none, words only
