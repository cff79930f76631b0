// despadrx power-up test

`timescale 1ps / 1fs

module logic_reset_tb #(
  parameter real vcm       = 1.1,      // common mode (V)
  parameter real amplitude = 0.05,     // sine amplitude on each pad (V)
  parameter real period_ps = 4000.0,   // 250 MHz
  parameter real step_ps   = 10.0,     // pad update interval
  parameter real first_ps  = 1.0,      // first sample after power-up
  parameter real sample_ps = 10.0,
  parameter real stop_ps   = 40000.0
);

  localparam real pi = 3.14159265358979;

  // Drive the pads from time 0, starting at the common mode
  real padp = vcm, padn = vcm;

  initial begin : drive
    forever begin
      #(step_ps);
      padp = vcm + amplitude * $sin(2.0 * pi * $realtime / period_ps);
      padn = vcm - amplitude * $sin(2.0 * pi * $realtime / period_ps);
    end
  end

  // Tie one receiver to each code from time 0
  wire [19:0] outputs;  // five bits a code, out_switch lowest

  for (genvar code = 0; code < 4; code++) begin : mode
    localparam logic [1:0] pins = code;

    despadrx dut (
      .padp(padp),
      .padn(padn),
      .tm1(pins[1]),
      .tm0(pins[0]),
      .clkout(outputs[5 * code + 4]),
      .rx_en(outputs[5 * code + 3]),
      .in_switch_p(outputs[5 * code + 2]),
      .in_switch_n(outputs[5 * code + 1]),
      .out_switch(outputs[5 * code + 0])
    );
  end

  // Count unknown and floating outputs at every sample
  string names [5] = '{"out_switch", "in_switch_n", "in_switch_p", "rx_en", "clkout"};
  int unknowns = 0;
  int samples = 0;
  int count [4][5];
  real first [4][5];
  logic value;

  initial begin : watch
    foreach (count[i, j]) count[i][j] = 0;

    #(first_ps);
    while ($realtime <= stop_ps) begin
      samples++;
      for (int code = 0; code < 4; code++) begin
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
          // Icarus 13 gives $isunknown of a variable bit-select as 1, so compare with both levels.
          value = outputs[5 * code + bit_index];
          if (value !== 1'b0 && value !== 1'b1) begin
            if (count[code][bit_index] == 0) first[code][bit_index] = $realtime;
            count[code][bit_index]++;
            unknowns++;
          end
        end
      end
      #(sample_ps);
    end

    // name each output that was ever unknown
    for (int code = 0; code < 4; code++) begin
      for (int bit_index = 0; bit_index < 5; bit_index++) begin
        if (count[code][bit_index] > 0) begin
          $display("logic_reset_tb: FAIL TM %b: %s unknown in %0d samples, first at %0.1f ps",
                   code[1:0], names[bit_index], count[code][bit_index], first[code][bit_index]);
        end
      end
    end

    $display("logic_reset_tb: %0d samples of 5 outputs at 4 codes", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
