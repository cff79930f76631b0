// despadrx logic bench

`timescale 1ps / 1fs

module logic_tb #(
  parameter real vcm            = 1.1,     // common mode (V)
  parameter real amplitude      = 0.05,    // sine amplitude on each pad, 200 mVppd in all (V)
  parameter real period_ps      = 4000.0,  // 250 MHz
  parameter real step_ps        = 10.0,    // pad update interval
  parameter real settle_ps      = 2000.0,  // after each change of code, before checking
  parameter real strobe_ps      = 1500.0,  // after each input crossing, where CLKOUT must have followed
  parameter real sample_ps      = 20.0,    // interval of the checks within a window
  parameter int  hold_periods   = 10,      // window for each code held
  parameter int  change_periods = 3       // window after each change of code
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

  // Drive a differential sine, PADP above PADN in the first half of each period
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
  string change_text;
  string names [5] = '{"out_switch", "in_switch_n", "in_switch_p", "rx_en", "clkout"};

  // Check every output for a number of input periods, starting at a rising input crossing.
  // An output that is wrong anywhere in the window counts as one failure.
  task automatic check_window(input logic [1:0] code, input int periods);
    mode_t      expected;
    logic [4:0] wanted, values;
    int         count [5];
    real        first_ps [5];
    logic       seen [5];
    int         strobe_misses, rises;
    real        start_ps, strobe_due_ps, strobe_first_ps;
    logic       strobe_level, strobe_seen, last_clkout;
    string      expected_text;

    expected = mode_of(code);
    wanted = {1'b0, expected.rx_en, expected.in_switch, expected.in_switch, expected.out_switch};
    foreach (count[i]) count[i] = 0;
    strobe_misses = 0;
    rises = 0;

    // align to the next rising input crossing
    start_ps = period_ps * ($floor($realtime / period_ps) + 1.0);
    #(start_ps - $realtime);
    last_clkout = clkout;
    strobe_due_ps = start_ps + strobe_ps;

    while ($realtime < start_ps + periods * period_ps) begin
      #(sample_ps);
      values = {clkout, rx_en, in_switch_p, in_switch_n, out_switch};

      // compare the static outputs, and CLKOUT too where it must be held low
      for (int i = 0; i < 5; i++) begin
        if (values[i] !== wanted[i] && !(i == 4 && expected.clock && (values[i] === 1'b0 || values[i] === 1'b1))) begin
          if (count[i] == 0) begin
            first_ps[i] = $realtime;
            seen[i] = values[i];
          end
          count[i]++;
        end
      end

      // count CLKOUT's rises and strobe it well after each input crossing
      if (expected.clock) begin
        if (last_clkout === 1'b0 && clkout === 1'b1) rises++;
        if ($realtime >= strobe_due_ps) begin
          strobe_level = ($sin(2.0 * pi * strobe_due_ps / period_ps) > 0.0);
          if (clkout !== strobe_level) begin
            if (strobe_misses == 0) begin
              strobe_first_ps = strobe_due_ps;
              strobe_seen = clkout;
            end
            strobe_misses++;
          end
          strobe_due_ps = strobe_due_ps + period_ps / 2.0;
        end
      end
      last_clkout = clkout;
    end

    // report each wrong output once
    for (int i = 0; i < 5; i++) begin
      if (count[i] > 0) begin
        failures++;
        if (i < 4)
          expected_text = $sformatf("%b", wanted[i]);
        else if (expected.clock)
          expected_text = "a level";
        else
          expected_text = "0, held low";
        $display("logic_tb: FAIL %s: %s is %b at %0.0f ps (%0d samples), expected %s", change_text,
                 names[i], seen[i], first_ps[i], count[i], expected_text);
      end
    end
    if (expected.clock && count[4] == 0 && (strobe_misses > 0 || rises != periods)) begin
      failures++;
      if (strobe_misses > 0)
        $display("logic_tb: FAIL %s: clkout rose %0d times in %0d periods, %0d of %0d strobes wrong, first %b at %0.0f ps, expected one rise a period and high while PADP is above PADN",
                 change_text, rises, periods, strobe_misses, 2 * periods, strobe_seen, strobe_first_ps);
      else
        $display("logic_tb: FAIL %s: clkout rose %0d times in %0d periods, expected one rise a period",
                 change_text, rises, periods);
    end
  endtask

  // Apply a code, let it settle and check it
  logic [1:0] code_now = 2'b00;
  int changes[4][4];
  int checks = 0;

  task automatic change_to(input logic [1:0] code, input int periods);
    change_text = $sformatf("TM %b after %b", code, code_now);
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

    // make every ordered change between two codes
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (to == from) continue;
        if (code_now != from[1:0]) change_to(from[1:0], change_periods);
        change_to(to[1:0], change_periods);
      end
    end

    // check that every change was made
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
