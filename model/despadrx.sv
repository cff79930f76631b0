// despadrx real-number model

`timescale 1ps / 1fs

// The defaults are round figures for logic benches. The model bench sets every
// parameter from block simulations at its corner.
module despadrx #(
  // input network
  parameter real rs_pole_ps      = 240.0,  // R_S and the gate-side capacitance, pole time constant (ps)
  parameter real offset_mv       = 0.0,    // input-referred offset, gate differential at the toggle point (mV)

  // stage delays, each from its input's crossing to its output's crossing (ps)
  parameter real front_rise_ps   = 100.0,  // first stage, counted from the toggle point
  parameter real front_fall_ps   = 100.0,
  parameter real gain_rise_ps    = 100.0,  // second stage
  parameter real gain_fall_ps    = 100.0,
  parameter real mirror_rise_ps  = 100.0,  // mirror stage, to the buffer's switching point
  parameter real mirror_fall_ps  = 100.0,
  parameter real buffer_rise_ps  = 50.0,   // output buffer into 50 fF, to half the supply
  parameter real buffer_fall_ps  = 50.0
) (
  input  real  padp,          // pad voltages (V)
  input  real  padn,
  input  logic tm1,
  input  logic tm0,
  output logic clkout,
  output logic rx_en,
  output logic in_switch_p,   // INP to ATBP
  output logic in_switch_n,   // INN to ATBN
  output logic out_switch     // CLKOUT to ATBP
);

  // total delays from the toggle point to CLKOUT
  localparam real rise_delay_ps = front_rise_ps + gain_rise_ps + mirror_rise_ps + buffer_rise_ps;
  localparam real fall_delay_ps = front_fall_ps + gain_fall_ps + mirror_fall_ps + buffer_fall_ps;

  logic rx_en_b, in_switch_en, in_switch_en_b, out_switch_en, out_switch_en_b;

  mode_decoder decoder (
    .tm1(tm1),
    .tm0(tm0),
    .rx_en(rx_en),
    .rx_en_b(rx_en_b),
    .in_sw_en(in_switch_en),
    .in_sw_en_b(in_switch_en_b),
    .out_sw_en(out_switch_en),
    .out_sw_en_b(out_switch_en_b)
  );

  assign in_switch_p = in_switch_en;
  assign in_switch_n = in_switch_en;
  assign out_switch  = out_switch_en;

  // Gate differential behind R_S: dv/dt = (vd - v) / tau. The pads are taken as linear
  // between updates, which gives the exact step below for any update interval h:
  // v(t+h) = vd1 - s tau + (v - vd0 + s tau) exp(-h / tau), with s = (vd1 - vd0) / h.
  real  input_diff = 0.0;       // pad differential at the last update (V)
  real  gate_diff = 0.0;        // gate differential (V)
  real  last_time = 0.0;        // time of the last update (ps)
  real  decision_level = 0.0;   // gate differential less the offset (V)
  logic decision = 1'b0;        // comparator state, high while the gates are above the toggle point
  logic delayed = 1'b0;         // decision after the stage delays

  always @(padp or padn) begin : input_network
    real now, step, slope, decay, new_input, new_level, crossing;

    now = $realtime;
    new_input = padp - padn;
    step = now - last_time;
    if (step > 0.0) begin
      slope = (new_input - input_diff) / step;
      decay = $exp(-step / rs_pole_ps);
      gate_diff = new_input - slope * rs_pole_ps + (gate_diff - input_diff + slope * rs_pole_ps) * decay;
    end else begin
      gate_diff = gate_diff + (new_input - input_diff);
    end

    // toggle where the gate differential passes the offset
    new_level = gate_diff - offset_mv * 1e-3;
    if (new_level > 0.0 && !decision || new_level < 0.0 && decision) begin
      crossing = now;
      if (step > 0.0 && new_level != decision_level)
        crossing = now - step * new_level / (new_level - decision_level);
      decision = !decision;
      if (decision)
        delayed <= #(crossing + rise_delay_ps - now) 1'b1;
      else
        delayed <= #(crossing + fall_delay_ps - now) 1'b0;
    end

    input_diff = new_input;
    decision_level = new_level;
    last_time = now;
  end

  // hold CLKOUT low while the receiver is off
  assign clkout = delayed & rx_en;

endmodule
