// despadrx logic bench

`timescale 1ps / 1fs

module logic_tb #(
  parameter real vcm          = 1.1,     // common mode (V)
  parameter real amplitude    = 0.05,    // sine amplitude on each pad, 200 mVppd in all (V)
  parameter real period_ps    = 4000.0,  // 250 MHz
  parameter real step_ps      = 10.0,    // pad update interval
  parameter real settle_ps    = 2000.0,  // after each change of code, before checking
  parameter real strobe_ps    = 1500.0,  // after each input crossing, where CLKOUT must have followed
  parameter real sample_ps    = 20.0,    // interval of the checks within a window
  parameter int  hold_periods = 10,      // window for each code held
  parameter int  change_periods = 3      // window after each change of code
);

  real  padp = vcm, padn = vcm;
  logic tm1 = 1'b0, tm0 = 1'b0;
  logic clkout, rx_en, in_switch_p, in_switch_n, out_switch;

  despadrx dut (
    .padp(padp),
    .padn(padn),
    .tm1(tm1),
    .tm0(tm0),
    .clkout(clkout),
    .rx_en(rx_en),
    .in_switch_p(in_switch_p),
    .in_switch_n(in_switch_n),
    .out_switch(out_switch)
  );

  // Differential sine, PADP above PADN in the first half of each period
  localparam real pi = 3.14159265358979;

  initial begin : drive
    forever begin
      #(step_ps);
      padp = vcm + amplitude * $sin(2.0 * pi * $realtime / period_ps);
      padn = vcm - amplitude * $sin(2.0 * pi * $realtime / period_ps);
    end
  end

  // Mode table: receiver, input switches, output switch, CLKOUT toggling
  typedef struct packed {
    logic rx_en;
    logic in_switch;
    logic out_switch;
    logic clock;
  } mode_t;

  function automatic mode_t mode_of(input logic [1:0] code);
    case (code)
      2'b00:   return 4'b1_0_0_1;  // mission
      2'b01:   return 4'b0_1_0_0;  // leakage test
      2'b10:   return 4'b1_0_1_1;  // offset test
      default: return 4'b0_0_0_0;  // power-down
    endcase
  endfunction

  int failures = 0;
  string context_text;

  // Count one failure for each output that is wrong anywhere in a window
  task automatic failure(input string output_name, input string expected, input string seen,
                         input real first_ps, input int count);
    failures++;
    $display("logic_tb: FAIL %s: %s is %s at %0.0f ps (%0d samples), expected %s",
             context_text, output_name, seen, first_ps, count, expected);
  endtask

  task automatic check_static(input string output_name, input logic value, input logic expected,
                              inout int count, inout real first_ps, inout logic seen);
    if (value !== expected) begin
      if (count == 0) begin
        first_ps = $realtime;
        seen = value;
      end
      count++;
    end
  endtask

  // Check every output for a number of input periods, starting at a rising input crossing
  task automatic check_window(input logic [1:0] code, input int periods);
    mode_t expected;
    int    count[5];
    real   first_ps[5];
    logic  seen[5];
    int    strobe_misses, rises, unknown_clock;
    real   strobe_first_ps, start_ps, next_strobe_ps, strobe_due_ps;
    logic  strobe_seen, strobe_expected, last_clkout;

    expected = mode_of(code);
    foreach (count[i]) count[i] = 0;
    strobe_misses = 0;
    rises = 0;
    unknown_clock = 0;

    // align to the next rising input crossing
    start_ps = period_ps * ($floor($realtime / period_ps) + 1.0);
    #(start_ps - $realtime);
    last_clkout = clkout;
    next_strobe_ps = start_ps + strobe_ps;

    while ($realtime < start_ps + periods * period_ps) begin
      #(sample_ps);

      check_static("rx_en", rx_en, expected.rx_en, count[0], first_ps[0], seen[0]);
      check_static("in_switch_p", in_switch_p, expected.in_switch, count[1], first_ps[1], seen[1]);
      check_static("in_switch_n", in_switch_n, expected.in_switch, count[2], first_ps[2], seen[2]);
      check_static("out_switch", out_switch, expected.out_switch, count[3], first_ps[3], seen[3]);

      if (expected.clock) begin
        // CLKOUT must be a level, rise once a period, and be high after PADP rose above PADN
        if (clkout !== 1'b0 && clkout !== 1'b1) begin
          check_static("clkout", clkout, 1'b0, count[4], first_ps[4], seen[4]);
        end
        if (last_clkout === 1'b0 && clkout === 1'b1) rises++;
        if ($realtime >= next_strobe_ps) begin
          strobe_due_ps = next_strobe_ps;
          strobe_expected = ($sin(2.0 * pi * strobe_due_ps / period_ps) > 0.0);
          if (clkout !== strobe_expected) begin
            if (strobe_misses == 0) begin
              strobe_first_ps = strobe_due_ps;
              strobe_seen = clkout;
            end
            strobe_misses++;
          end
          next_strobe_ps = next_strobe_ps + period_ps / 2.0;
        end
      end else begin
        check_static("clkout", clkout, 1'b0, count[4], first_ps[4], seen[4]);
      end
      last_clkout = clkout;
    end

    // report each output once
    if (count[0] > 0) failure("rx_en", $sformatf("%b", expected.rx_en), $sformatf("%b", seen[0]), first_ps[0], count[0]);
    if (count[1] > 0) failure("in_switch_p", $sformatf("%b", expected.in_switch), $sformatf("%b", seen[1]), first_ps[1], count[1]);
    if (count[2] > 0) failure("in_switch_n", $sformatf("%b", expected.in_switch), $sformatf("%b", seen[2]), first_ps[2], count[2]);
    if (count[3] > 0) failure("out_switch", $sformatf("%b", expected.out_switch), $sformatf("%b", seen[3]), first_ps[3], count[3]);
    if (expected.clock) begin
      if (count[4] > 0 || strobe_misses > 0 || rises != periods) begin
        failures++;
        $display("logic_tb: FAIL %s: clkout rose %0d times in %0d periods, %0d of %0d strobes wrong (first %b at %0.0f ps), %0d unknown samples, expected one rise a period, high while PADP is above PADN",
                 context_text, rises, periods, strobe_misses, 2 * periods, strobe_seen, strobe_first_ps, count[4]);
      end
    end else if (count[4] > 0) begin
      failure("clkout", "0 (held low)", $sformatf("%b", seen[4]), first_ps[4], count[4]);
    end
  endtask

  // Apply a code, let it settle and check it
  logic [1:0] code_now = 2'b00;
  int changes[4][4];
  int checks = 0;

  task automatic change_to(input logic [1:0] code, input int periods);
    context_text = $sformatf("TM %b after %b", code, code_now);
    changes[code_now][code]++;
    {tm1, tm0} = code;
    code_now = code;
    #(settle_ps);
    check_window(code, periods);
    checks++;
  endtask

  initial begin : walk
    foreach (changes[i, j]) changes[i][j] = 0;
    #(settle_ps);

    // hold each code
    for (int code = 0; code < 4; code++) begin
      change_to(code[1:0], hold_periods);
    end

    // every ordered change between two codes
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (to == from) continue;
        if (code_now != from[1:0]) change_to(from[1:0], change_periods);
        change_to(to[1:0], change_periods);
      end
    end

    // every change must have been made
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (to != from && changes[from][to] == 0) begin
          failures++;
          $display("logic_tb: FAIL no change from TM %b to %b was checked", from[1:0], to[1:0]);
        end
      end
    end

    $display("logic_tb: %0d windows checked", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
