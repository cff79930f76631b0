// despadrx model clock bench

`timescale 1ps / 1fs

module model_tb #(
  // stimulus of the clock bench
  parameter real vdd            = 1.8,     // supply (V)
  parameter real vcm            = 1.1,     // common mode (V)
  parameter real amplitude      = 0.05,    // sine amplitude at each source, 200 mVppd in all (V)
  parameter real frequency_hz   = 250e6,
  parameter real source_ohm     = 50.0,
  parameter real bond_pad_ff    = 50.0,
  parameter real pad_ff         = 110.0,   // capacitance into each core pad port (fF)
  parameter real stop_ps        = 96000.0,
  parameter real step_ps        = 1.0,     // pad update interval
  parameter real sample_ps      = 2.0,     // waveform file interval

  // model
  parameter real rs_pole_ps     = 240.0,
  parameter real offset_mv      = 0.0,
  parameter real front_rise_ps  = 100.0,
  parameter real front_fall_ps  = 100.0,
  parameter real gain_rise_ps   = 100.0,
  parameter real gain_fall_ps   = 100.0,
  parameter real mirror_rise_ps = 100.0,
  parameter real mirror_fall_ps = 100.0,
  parameter real buffer_rise_ps = 50.0,
  parameter real buffer_fall_ps = 50.0
);

  real  padp = vcm, padn = vcm;
  logic clkout, rx_en, in_switch_p, in_switch_n, out_switch;

  despadrx #(
    .rs_pole_ps(rs_pole_ps),
    .offset_mv(offset_mv),
    .front_rise_ps(front_rise_ps),
    .front_fall_ps(front_fall_ps),
    .gain_rise_ps(gain_rise_ps),
    .gain_fall_ps(gain_fall_ps),
    .mirror_rise_ps(mirror_rise_ps),
    .mirror_fall_ps(mirror_fall_ps),
    .buffer_rise_ps(buffer_rise_ps),
    .buffer_fall_ps(buffer_fall_ps)
  ) dut (
    .padp(padp),
    .padn(padn),
    .tm1(1'b0),
    .tm0(1'b0),
    .clkout(clkout),
    .rx_en(rx_en),
    .in_switch_p(in_switch_p),
    .in_switch_n(in_switch_n),
    .out_switch(out_switch)
  );

  // Drive each pad from a 50 ohm sine source onto the bond pad and the pad port,
  // stepped exactly for a source that is linear between updates.
  localparam real pad_tau_ps = source_ohm * (bond_pad_ff + pad_ff) * 1e-3;
  localparam real pi = 3.14159265358979;

  function automatic real source(input real time_ps, input real sign);
    return vcm + sign * amplitude * $sin(2.0 * pi * frequency_hz * time_ps * 1e-12);
  endfunction

  function automatic real settle(input real node, input real from, input real to);
    real slope, decay;
    slope = (to - from) / step_ps;
    decay = $exp(-step_ps / pad_tau_ps);
    return to - slope * pad_tau_ps + (node - from + slope * pad_tau_ps) * decay;
  endfunction

  initial begin : drive
    real time_ps;
    time_ps = 0.0;
    while (time_ps < stop_ps) begin
      #(step_ps);
      padp = settle(padp, source(time_ps, 1.0), source(time_ps + step_ps, 1.0));
      padn = settle(padn, source(time_ps, -1.0), source(time_ps + step_ps, -1.0));
      time_ps = time_ps + step_ps;
    end
  end

  // write the pads and CLKOUT in volts
  integer file;
  string path;

  initial begin : record
    if (!$value$plusargs("wave=%s", path)) begin
      $display("model_tb: error: no +wave=PATH given");
      $finish(1);
    end
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("model_tb: error: cannot open %s", path);
      $finish(1);
    end
    $fwrite(file, "time v(padp) v(padn) v(clkout)\n");
    #(0.5 * step_ps);
    while ($realtime < stop_ps) begin
      if (clkout !== 1'b0 && clkout !== 1'b1) begin
        $display("model_tb: error: CLKOUT is %b at %0.1f ps", clkout, $realtime);
        $finish(1);
      end
      $fwrite(file, "%.6e %.6f %.6f %.3f\n", $realtime * 1e-12, padp, padn, clkout ? vdd : 0.0);
      #(sample_ps);
    end
    $fclose(file);
    $display("model_tb: wrote %s", path);
    $finish;
  end

endmodule
