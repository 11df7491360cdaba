// Record testbench of the model: a code vector straight into dac_model, as the sfdr benches drive dac_core.
`timescale 1ns/1fs

module model_tb;

  localparam real PERIOD = 5.0;          // ns, 200 MS/s
  localparam real RISE0 = 1.05;          // ns, CLK's first rising 50 % point in the decks
  localparam real LAUNCH = 0.8;          // ns, T/B after CLK's rise

  logic        CLK = 1'b0;
  logic        PD = 1'b0;
  logic [14:0] T = '0;
  logic [3:0]  B = '0;

  int codes [$];
  string codes_path, wave_path, levels_path;
  real t_origin, t_stop, write_step;
  real now;                              // s

  dac_model u_dac (.CLK(CLK), .PD(PD), .T(T), .B(B));

  task automatic apply(input int code);
    for (int k = 0; k < 15; k++) T[k] = (code >> 4) > k;
    B = code[3:0];
  endtask

  // CODES
  initial begin
    int fd, code;

    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes=FILE");
    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "model_tb: no +wave=FILE");
    if (!$value$plusargs("write_step=%f", write_step)) write_step = PERIOD / 32.0;
    if (!$value$plusargs("t0=%f", t_origin)) t_origin = 0.0;
    fd = $fopen(codes_path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", codes_path);
    while ($fscanf(fd, "%d", code) == 1) begin
      if (code < 0 || code > 255) $fatal(1, "model_tb: code %0d out of range", code);
      codes.push_back(code);
    end
    $fclose(fd);
    if (codes.size() < 2) $fatal(1, "model_tb: %s holds %0d codes", codes_path, codes.size());

    // code k is launched after rising edge k and latched at falling edge k
    apply(codes[0]);
    for (int k = 1; k < codes.size(); k++) begin
      #(RISE0 + k * PERIOD + LAUNCH - $realtime);
      apply(codes[k]);
    end
  end

  // LEVELS
  // Just before each launch, the code latched at the last fall and the currents it sinks.
  initial begin
    int fd;

    #0;
    if ($value$plusargs("levels=%s", levels_path)) begin
      fd = $fopen(levels_path, "w");
      if (fd == 0) $fatal(1, "model_tb: cannot write %s", levels_path);
      for (int k = 1; k < codes.size(); k++) begin
        #(RISE0 + k * PERIOD + LAUNCH - 0.05 - $realtime);
        $fdisplay(fd, "%0d %.12e %.12e", codes[k - 1], u_dac.iop, u_dac.ion);
      end
      $fclose(fd);
    end
  end

  // CLOCK
  // The falling 50 % point is at RISE0 + PERIOD / 2 + n PERIOD, as in the decks.
  initial begin
    #(RISE0);
    forever begin
      CLK = 1'b1;
      #(PERIOD / 2.0);
      CLK = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // WAVEFORM
  // Written as ngspice's wrdata with wr_singlescale and wr_vecnames, on a grid through t0 (the
  // measurement's first point). $fstrobe reads vout after the model's own update at that instant.
  // The model steps from each CLK fall, so a point can be up to one model step old. With a 6.25 ps
  // step, which falls on this grid, the sfdr23 record moved by 0.002 dB against the 25 ps default.
  initial begin
    int fd;

    #0;
    #(t_origin - $floor(t_origin / write_step) * write_step);
    fd = $fopen(wave_path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", wave_path);
    $fdisplay(fd, "time v(outn)-v(outp)");
    t_stop = RISE0 + (codes.size() + 1) * PERIOD;
    while ($realtime <= t_stop * (1.0 + 1e-12)) begin
      now = $realtime * 1e-9;
      $fstrobe(fd, "%.12e %.12e", now, u_dac.vout);
      #(write_step);
    end
    #(write_step);
    $fclose(fd);
    $finish;
  end

endmodule
