// Reset testbench of ctrl and the model with every other input unknown.
`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 5.0;                  // ns
  localparam real STEP = 100.0 * 4.0e-3 / 255.0; // vout a code, V
  localparam real TOLERANCE = 0.1 * STEP;
  localparam logic [7:0] RESET_CODE = 8'h80;
  localparam logic [7:0] FIRST_CODE = 8'h3c;
  localparam int REPORTED = 10;

  logic       CLK;
  logic       RST_N;
  logic       PD;
  logic [7:0] D;

  int samples = 0;
  int unknowns = 0;
  int failures = 0;
  logic latched = 1'b0;                          // a falling edge has passed with PD low in reset

  monsteer_model dut (.CLK(CLK), .RST_N(RST_N), .PD(PD), .D(D));

  task automatic report(input string what);
    if (unknowns + failures <= REPORTED) $display("%0t ns: %s", $realtime, what);
  endtask

  // SAMPLE
  // Unknown bits on T and B, and a vout that is not a number, count as unknowns. While RST_N is
  // low, the lines must also hold mid-scale, and vout its level once the model has latched them.
  task automatic sample(input logic in_reset);
    logic [18:0] lines;
    real vout, error;

    samples++;
    lines = {dut.u_ctrl.B, dut.u_ctrl.T};
    for (int k = 0; k < 19; k++) begin
      if (lines[k] !== 1'b0 && lines[k] !== 1'b1) begin
        unknowns++;
        report($sformatf("line %0d is %b", k, lines[k]));
      end
    end

    vout = dut.u_dac.vout;
    if (vout != vout) begin
      unknowns++;
      report("vout is not a number");
    end

    if (in_reset) begin
      if (dut.u_ctrl.T !== 15'h00ff || dut.u_ctrl.B !== 4'h0) begin
        failures++;
        report($sformatf("in reset, T = %b, B = %b", dut.u_ctrl.T, dut.u_ctrl.B));
      end
      error = vout - 50.0 * 4.0e-3 / 255.0 * (2.0 * RESET_CODE - 255.0);
      if (latched && !(error < TOLERANCE && error > -TOLERANCE)) begin
        failures++;
        report($sformatf("in reset, vout = %.6f V", vout));
      end
    end
  endtask

  always @(negedge CLK) if (RST_N === 1'b0 && PD === 1'b0) latched <= 1'b1;

  // One clock from a falling edge to the next, sampled before and after the rising edge.
  task automatic cycles(input int count, input logic in_reset);
    repeat (count) begin
      #(PERIOD / 2.0 - 0.1) sample(in_reset);
      #0.1 CLK = 1'b1;
      #0.1 sample(in_reset);
      #(PERIOD / 2.0 - 0.1) CLK = 1'b0;
    end
  endtask

  // SEQUENCE
  // D, PD and RST_N change on CLK's falling edge, half a period from the register's edge.
  initial begin
    // supplies up, every input unknown
    #1.0;
    RST_N = 1'b0;

    // reset asserted, clock not yet running
    #10.0 sample(1'b1);
    #10.0 sample(1'b1);

    // clock starts with D and PD still unknown
    CLK = 1'b0;
    cycles(4, 1'b1);

    // D and PD driven, reset held
    D = FIRST_CODE;
    PD = 1'b0;
    cycles(2, 1'b1);

    // release
    RST_N = 1'b1;
    cycles(4, 1'b0);
    #(PERIOD / 2.0 - 0.1) sample(1'b0);

    if (!latched) begin
      failures++;
      $display("no falling edge with PD low in reset");
    end
    $display("logic_reset_tb: %0d samples", samples);
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
