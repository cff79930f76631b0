// Mode decoder at each code

`timescale 1ns / 1ps

module mode_decoder_codes_tb;

  logic tm1, tm0;
  logic rx_en, rx_en_b, in_sw_en, in_sw_en_b, out_sw_en, out_sw_en_b;

  mode_decoder decoder (
    .tm1(tm1),
    .tm0(tm0),
    .rx_en(rx_en),
    .rx_en_b(rx_en_b),
    .in_sw_en(in_sw_en),
    .in_sw_en_b(in_sw_en_b),
    .out_sw_en(out_sw_en),
    .out_sw_en_b(out_sw_en_b)
  );

  // print every output at each code
  initial begin
    for (int code = 0; code < 4; code++) begin
      {tm1, tm0} = code[1:0];
      #1;
      $display("code %b%b rx_en=%b rx_en_b=%b in_sw_en=%b in_sw_en_b=%b out_sw_en=%b out_sw_en_b=%b",
               tm1, tm0, rx_en, rx_en_b, in_sw_en, in_sw_en_b, out_sw_en, out_sw_en_b);
    end
    $finish;
  end

endmodule
