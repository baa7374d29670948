module ingmir_decoder (
  input  logic G0,
  input  logic G1,
  output logic EN28,
  output logic EN28B,
  output logic EN34,
  output logic EN34B,
  output logic EN40,
  output logic EN40B
);

  // 28 dB is the fallback whenever neither other tap is on, so the enables stay one-hot
  assign EN40 = G1;
  assign EN34 = G0 & ~G1;
  assign EN28 = ~(EN34 | EN40);

  assign EN28B = ~EN28;
  assign EN34B = ~EN34;
  assign EN40B = ~EN40;

endmodule
