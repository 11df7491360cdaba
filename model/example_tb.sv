// Example testbench: monsteer_model in a transmit chain, full scale and then a tone at 200 MS/s.
`timescale 1ns/1fs

module example_tb;

  localparam real PERIOD = 5.0;          // ns, 200 MS/s
  localparam real READ_BEFORE = 0.1;     // ns, output read before CLK's rise
  localparam int  RESET_CLOCKS = 4;
  localparam int  HOLD_CLOCKS = 4;       // code 0, then code 255
  localparam int  SAMPLES = 64;
  localparam int  CYCLES = 5;            // tone periods in the record, 15.625 MHz
  localparam logic [7:0] RESET_CODE = 8'h80;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  logic [7:0] D = RESET_CODE;
  real        OUTP, OUTN;

  string params_path, out_path;
  int    out_fd = 0;
  int    rows = 0;

  monsteer_model dut (.CLK(CLK), .RST_N(RST_N), .PD(PD), .D(D), .OUTP(OUTP), .OUTN(OUTN));

  // CLOCK
  always #(PERIOD / 2.0) CLK = ~CLK;

  // OUTPUT
  // The code registered at a rising edge reaches the outputs at the falling edge after it, so the
  // outputs are read just before the next rising edge.
  always @(posedge CLK) begin
    logic [7:0] code;

    code = RST_N ? D : RESET_CODE;
    #(PERIOD - READ_BEFORE);
    rows++;
    if (out_fd != 0)
      $fdisplay(out_fd, "%.4f %0d %.9f %.9f", $realtime, code, OUTP, OUTN);
    if ((rows <= RESET_CLOCKS + 2 * HOLD_CLOCKS) ? (rows % HOLD_CLOCKS == 0) : (rows % 8 == 0))
      $display("%10.3f  %4d  %9.6f  %9.6f  %9.3f", $realtime, code, OUTP, OUTN,
               (OUTN - OUTP) * 1e3);
  end

  // STIMULUS
  // D and RST_N change on CLK's falling edge, half a period from the input register's edge, which
  // is where the macro's input timing wants them.
  task automatic apply(input logic [7:0] code);
    D = code;
    @(negedge CLK);
  endtask

  initial begin
    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "example_tb: no +model_params=FILE (model/params/monsteer_CORNER.txt)");
    if ($value$plusargs("out=%s", out_path)) begin
      out_fd = $fopen(out_path, "w");
      if (out_fd == 0) $fatal(1, "example_tb: cannot write %s", out_path);
      $fdisplay(out_fd, "time_ns code outp_v outn_v");
    end
    $display("example_tb: monsteer_model with %s", params_path);
    $display("  time (ns)  code   OUTP (V)   OUTN (V)  OUTN - OUTP (mV)");

    repeat (RESET_CLOCKS) @(negedge CLK);
    RST_N = 1'b1;
    repeat (HOLD_CLOCKS) apply(8'd0);
    repeat (HOLD_CLOCKS) apply(8'd255);
    for (int j = 0; j < SAMPLES; j++)
      apply(8'(int'(127.5 + 127.5 * $sin(2.0 * 3.14159265358979 * CYCLES * j / SAMPLES))));

    // one more clock brings the last code to the outputs
    @(negedge CLK);
    if (out_fd != 0) $fclose(out_fd);
    $display("example_tb: %0d clocks", rows);
    $finish;
  end

endmodule
