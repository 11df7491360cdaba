// Self-checking testbench of ctrl and the model at 200 MS/s.
`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 5.0;                  // ns
  localparam real STEP = 100.0 * 4.0e-3 / 255.0; // vout a code, V
  localparam real TOLERANCE = 0.1 * STEP;
  localparam logic [7:0] RESET_CODE = 8'h80;
  localparam int RANDOM_CODES = 2000;
  localparam int REPORTED = 10;                  // mismatches printed in full

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  logic [7:0] D = 8'h00;

  int seed = 1;
  int checks = 0;
  int failures = 0;
  logic [7:0] expected;

  monsteer_model dut (.CLK(CLK), .RST_N(RST_N), .PD(PD), .D(D));

  // REFERENCE
  function automatic logic [14:0] thermometer(input logic [7:0] code);
    logic [14:0] t;
    for (int k = 0; k < 15; k++) t[k] = code[7:4] > k;
    return t;
  endfunction

  function automatic real level(input logic [7:0] code);
    return 50.0 * 4.0e-3 / 255.0 * (2.0 * code - 255.0);
  endfunction

  task automatic miss(input string what, input logic [7:0] code);
    failures++;
    if (failures <= REPORTED)
      $display("%0t ns: code %0d: %s", $realtime, code, what);
  endtask

  task automatic check(input logic [7:0] code);
    real error;

    checks++;
    if (dut.u_ctrl.T !== thermometer(code))
      miss($sformatf("T = %b, expected %b", dut.u_ctrl.T, thermometer(code)), code);
    if (dut.u_ctrl.B !== code[3:0])
      miss($sformatf("B = %b, expected %b", dut.u_ctrl.B, code[3:0]), code);
    error = dut.u_dac.vout - level(code);
    if (!(error < TOLERANCE && error > -TOLERANCE))
      miss($sformatf("vout = %.6f V, expected %.6f V", dut.u_dac.vout, level(code)), code);
  endtask

  // CLOCK
  always #(PERIOD / 2.0) CLK = ~CLK;

  // CHECKER
  // The code registered at a rising edge is checked just before the next one, after D has moved
  // on, so a register that lets D through is caught; vout was latched at the falling edge between.
  always @(posedge CLK) begin
    expected = RST_N ? D : RESET_CODE;
    #(PERIOD - 0.1);
    check(expected);
  end

  // STIMULUS
  // D and RST_N change on CLK's falling edge, half a period from the register's edge.
  task automatic apply(input logic [7:0] code);
    @(negedge CLK);
    D = code;
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("logic_tb: seed %0d", seed);

    repeat (3) @(negedge CLK);
    RST_N = 1'b1;

    for (int c = 0; c < 256; c++) apply(c);
    for (int c = 255; c >= 0; c--) apply(c);
    repeat (RANDOM_CODES) apply($random(seed));

    @(negedge CLK);
    @(negedge CLK);
    $display("logic_tb: %0d cycles checked", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * (3 + 512 + RANDOM_CODES + 10));
    $fatal(1, "logic_tb: time-out");
  end

endmodule
