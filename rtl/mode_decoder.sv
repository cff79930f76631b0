// Test mode decoder

module mode_decoder (
  input  logic tm1,
  input  logic tm0,
  output logic rx_en,
  output logic rx_en_b,
  output logic in_sw_en,
  output logic in_sw_en_b,
  output logic out_sw_en,
  output logic out_sw_en_b
);

  // receiver on in mission and offset test
  assign rx_en   = ~tm0;
  assign rx_en_b = ~rx_en;

  // input switches closed in leakage test
  assign in_sw_en   = tm0 & ~tm1;
  assign in_sw_en_b = ~in_sw_en;

  // output switch closed in offset test
  assign out_sw_en   = tm1 & ~tm0;
  assign out_sw_en_b = ~out_sw_en;

endmodule
