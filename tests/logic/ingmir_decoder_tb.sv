`timescale 1ns / 1ps

module ingmir_decoder_tb;

  localparam realtime Settle = 1ns;
  localparam realtime Glimpse = 1ps;

  // pads
  logic g0_drive = 1'bz;
  logic g1_drive = 1'bz;
  wire G0;
  wire G1;
  assign G0 = g0_drive;
  assign G1 = g1_drive;
  pulldown (G0);
  pulldown (G1);

  wire EN28, EN28B, EN34, EN34B, EN40, EN40B;

  ingmir_decoder dut (
    .G0(G0), .G1(G1),
    .EN28(EN28), .EN28B(EN28B),
    .EN34(EN34), .EN34B(EN34B),
    .EN40(EN40), .EN40B(EN40B)
  );

  // one decoder for each code, its pins driven from time zero
  wire [23:0] power_up_enables;
  for (genvar code = 0; code < 4; code++) begin : power_up
    wire P0;
    wire P1;
    assign P0 = (code & 1) != 0;
    assign P1 = (code & 2) != 0;
    pulldown (P0);
    pulldown (P1);
    ingmir_decoder dut (
      .G0(P0), .G1(P1),
      .EN28(power_up_enables[6 * code + 5]), .EN28B(power_up_enables[6 * code + 4]),
      .EN34(power_up_enables[6 * code + 3]), .EN34B(power_up_enables[6 * code + 2]),
      .EN40(power_up_enables[6 * code + 1]), .EN40B(power_up_enables[6 * code])
    );
  end

  int failures = 0;
  int checks = 0;
  int watches = 0;
  int transitions = 0;

  // reference model
  function automatic int gain_db(input logic [1:0] code);
    case (code)
      2'b00: return 28;
      2'b01: return 34;
      2'b10: return 40;
      2'b11: return 40;
      default: return 0;
    endcase
  endfunction

  function automatic logic [5:0] enables_for(input int gain);
    return {gain == 28, gain != 28, gain == 34, gain != 34, gain == 40, gain != 40};
  endfunction

  function automatic logic [5:0] seen_enables();
    return {EN28, EN28B, EN34, EN34B, EN40, EN40B};
  endfunction

  function automatic bit has_unknown(input logic [5:0] value);
    for (int i = 0; i < 6; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) return 1;
    return 0;
  endfunction

  task automatic check(input string label, input logic [5:0] seen, input int gain);
    logic [5:0] expected;
    expected = enables_for(gain);
    checks++;
    if (has_unknown(seen)) begin
      failures++;
      $display("FAIL %s at %0t: unknown output, EN28 EN28B EN34 EN34B EN40 EN40B = %b", label, $realtime, seen);
    end else if (seen !== expected) begin
      failures++;
      $display("FAIL %s at %0t: expected %0d dB %b, seen %b", label, $realtime, gain, expected, seen);
    end
  endtask

  task automatic check_pins(input string label, input logic [1:0] expected);
    checks++;
    if ({G1, G0} !== expected) begin
      failures++;
      $display("FAIL %s at %0t: pins G1 G0 = %b, expected %b", label, $realtime, {G1, G0}, expected);
    end
  endtask

  task automatic drive(input logic [1:0] code);
    {g1_drive, g0_drive} = code;
    #Settle;
  endtask

  // every output change, once settled
  always @(EN28 or EN28B or EN34 or EN34B or EN40 or EN40B) begin
    #Glimpse;
    watches++;
    if ({G1, G0} !== 2'b00 && {G1, G0} !== 2'b01 && {G1, G0} !== 2'b10 && {G1, G0} !== 2'b11) begin
      failures++;
      $display("FAIL watch at %0t: pins G1 G0 = %b", $realtime, {G1, G0});
    end else begin
      check("watch", seen_enables(), gain_db({G1, G0}));
    end
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #Glimpse;

    // power-up with open pins and with every code driven
    check("power-up, pins open", seen_enables(), 28);
    for (int code = 0; code < 4; code++)
      check($sformatf("power-up, code %b", code[1:0]), power_up_enables[6 * code +: 6], gain_db(code[1:0]));
    #Settle;

    // every code
    for (int code = 0; code < 4; code++) begin
      drive(code[1:0]);
      check($sformatf("code %b", code[1:0]), seen_enables(), gain_db(code[1:0]));
    end

    // every ordered pair
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        drive(from[1:0]);
        check($sformatf("from %b", from[1:0]), seen_enables(), gain_db(from[1:0]));
        drive(to[1:0]);
        check($sformatf("from %b to %b", from[1:0], to[1:0]), seen_enables(), gain_db(to[1:0]));
        transitions++;
      end
    end

    // open pins read 0 through the pad pull-downs
    drive(2'b11);
    drive(2'bzz);
    check_pins("both pins open", 2'b00);
    check("both pins open", seen_enables(), 28);
    drive(2'bz1);
    check_pins("G1 open, G0 high", 2'b01);
    check("G1 open, G0 high", seen_enables(), 34);
    drive(2'b1z);
    check_pins("G1 high, G0 open", 2'b10);
    check("G1 high, G0 open", seen_enables(), 40);
    drive(2'bzz);
    check_pins("both pins released", 2'b00);
    check("both pins released", seen_enables(), 28);

    // bench sanity
    if (transitions != 16) begin
      failures++;
      $display("FAIL bench ran %0d of 16 transitions", transitions);
    end
    if (checks - watches != 1 + 4 + 4 + 2 * 16 + 8) begin
      failures++;
      $display("FAIL bench made %0d checks beside the watch", checks - watches);
    end
    if (watches == 0) begin
      failures++;
      $display("FAIL output watch never ran");
    end

    $display("checks = %0d, output changes seen = %0d", checks, watches);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10us;
    $fatal(1, "bench timed out");
  end

endmodule
