// Real-number model of monsteer: ctrl, then 19 current cells into the two rppd loads.
`timescale 1ns/1fs

module dac_model (
  input  logic        CLK,
  input  logic        PD,
  input  logic [14:0] T,
  input  logic [3:0]  B,
  output real         OUTP,              // V
  output real         OUTN               // V
);
  localparam int  CELLS = 19;            // T[0..14], then B[0..3]
  localparam int  P = 0, N = 1;          // output sides: OUTP, OUTN
  localparam real I_UNIT = 4.0e-3 / 255.0;
  localparam real RAMP = 0.8;            // 10-90 % share of a linear ramp
  localparam real SETTLE = 14.0;         // time constants until the output counts as settled

  // CELL PARAMETERS
  // A cell sinks current + conductance * (v - v_ref) from the side it is steered to. A side turning
  // on ramps up with its 50 % point on_delay after CLK's fall, a side turning off ramps down around
  // off_delay; off_delay - on_delay is the crossing's overlap.
  real current [CELLS];                  // A, at v_ref
  real conductance [CELLS];              // S
  real v_ref [CELLS];                    // V
  real on_delay [2][CELLS];              // ns
  real on_time [2][CELLS];               // ns, 10-90 %
  real off_delay [2][CELLS];             // ns
  real off_time [2][CELLS];              // ns, 90-10 %

  // OUTPUT PARAMETERS
  real avdd = 3.3;                       // V
  real r_load [2] = '{50.0, 50.0};       // rppd load per side, ohm
  real r_term = 0.0;                     // bench termination per side to AVDD, ohm (0: none)
  real c_out [2] = '{0.0, 0.0};          // F per side
  // 25 ps moved the sfdr23 record's SFDR by 0.002 dB against 6.25 ps, at half the time of 12.5 ps
  real time_step = 0.025;                // ns

  // STATE
  logic [CELLS-1:0] side;                // 1: steered to OUTP
  logic [CELLS-1:0] previous;            // side before the last change
  real t_switch [CELLS];                 // ns, CLK fall of the last change
  real busy_until = 0.0;                 // ns
  logic [CELLS-1:0] moving;              // cells whose current still ramps
  int moving_list [CELLS];
  int moving_count;
  real g_fixed [2], sink_fixed [2];      // the other cells' conductance and sink, per side
  real v [2];                            // V(OUTP), V(OUTN)
  real iop, ion;                         // currents sunk from OUTP and OUTN, A
  real vout;                             // V(OUTN) - V(OUTP), V
  event latched;

  // PARAMETER FILE
  function automatic void fail(input string what);
    $fatal(1, "dac_model: %s", what);
  endfunction

  task automatic load(input string path);
    int fd, got, k, cells_read, globals_read;
    string key, comment;
    real value [11];

    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open %s", path));
    cells_read = 0;
    globals_read = 0;
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key.substr(0, 0) == "#") begin
        void'($fgets(comment, fd));
        continue;
      end
      if (key == "avdd") begin
        got = $fscanf(fd, "%f", avdd);
        if (got != 1 || !(avdd > 0.0)) fail("bad avdd");
      end else if (key == "r_load") begin
        got = $fscanf(fd, "%f %f", r_load[P], r_load[N]);
        if (got != 2 || !(r_load[P] > 0.0 && r_load[N] > 0.0)) fail("bad r_load");
      end else if (key == "r_term") begin
        got = $fscanf(fd, "%f", r_term);
        if (got != 1 || r_term < 0.0) fail("bad r_term");
      end else if (key == "c_out") begin
        got = $fscanf(fd, "%f %f", c_out[P], c_out[N]);
        if (got != 2 || c_out[P] < 0.0 || c_out[N] < 0.0) fail("bad c_out");
      end else if (key == "cell") begin
        got = $fscanf(fd, "%d %f %f %f %f %f %f %f %f %f %f %f", k, value[0], value[1], value[2],
                      value[3], value[4], value[5], value[6], value[7], value[8], value[9],
                      value[10]);
        if (got != 12 || k < 0 || k >= CELLS) fail($sformatf("bad cell line (%0d fields)", got));
        current[k] = value[0];
        conductance[k] = value[1];
        v_ref[k] = value[2];
        for (int s = 0; s < 2; s++) begin
          on_delay[s][k] = value[3 + 4 * s] * 1e9;
          on_time[s][k] = value[4 + 4 * s] * 1e9;
          off_delay[s][k] = value[5 + 4 * s] * 1e9;
          off_time[s][k] = value[6 + 4 * s] * 1e9;
          if (on_time[s][k] < 0.0 || off_time[s][k] < 0.0) fail("negative ramp time");
        end
        cells_read++;
        continue;
      end else fail($sformatf("unknown key '%s' in %s", key, path));
      globals_read++;
    end
    $fclose(fd);
    if (cells_read != CELLS || globals_read != 4)
      fail($sformatf("%s holds %0d cells and %0d output lines, not %0d and 4", path, cells_read,
                     globals_read, CELLS));
  endtask

  // SIDE WEIGHTS
  function automatic real ramp(input real t, input real centre, input real width);
    if (width <= 0.0) return (t >= centre) ? 1.0 : 0.0;
    if (t <= centre - width / 2.0) return 0.0;
    if (t >= centre + width / 2.0) return 1.0;
    return (t - centre) / width + 0.5;
  endfunction

  // share of cell k's current on side s at time t (ns)
  function automatic real weight(input int s, input int k, input real t);
    logic here, was;
    here = (s == P) ? side[k] : !side[k];
    was = (s == P) ? previous[k] : !previous[k];
    if (PD === 1'b1) return 0.0;
    if (here == was) return here ? 1.0 : 0.0;
    if (here) return ramp(t, t_switch[k] + on_delay[s][k], on_time[s][k] / RAMP);
    return 1.0 - ramp(t, t_switch[k] + off_delay[s][k], off_time[s][k] / RAMP);
  endfunction

  // OUTPUT NODES
  // Each side: c dv/dt = (avdd - v) g_load - sum w (current + conductance (v - v_ref)), solved
  // exactly over a step with the weights held at its midpoint.
  function automatic real load_conductance(input int s);
    return 1.0 / r_load[s] + ((r_term > 0.0) ? 1.0 / r_term : 0.0);
  endfunction

  // Cells whose ramps have ended are summed once an edge, so a step visits only the moving ones.
  task automatic regroup();
    real w;

    moving_count = 0;
    for (int k = 0; k < CELLS; k++) begin
      moving[k] = (side[k] != previous[k]) && (t_switch[k] + ramps_end(k) > $realtime);
      if (moving[k]) begin
        moving_list[moving_count] = k;
        moving_count++;
      end
    end
    for (int s = 0; s < 2; s++) begin
      g_fixed[s] = 0.0;
      sink_fixed[s] = 0.0;
      for (int k = 0; k < CELLS; k++) begin
        if (moving[k]) continue;
        w = weight(s, k, 1.0e30);
        g_fixed[s] += w * conductance[k];
        sink_fixed[s] += w * (current[k] - conductance[k] * v_ref[k]);
      end
    end
  endtask

  task automatic advance(input real h);
    real t, g_load, g_cells, sink, w, v_final, tau;

    t = $realtime - h / 2.0;
    for (int s = 0; s < 2; s++) begin
      g_load = load_conductance(s);
      g_cells = g_fixed[s];
      sink = sink_fixed[s];
      for (int m = 0; m < moving_count; m++) begin
        int k;
        k = moving_list[m];
        w = weight(s, k, t);
        if (w != 0.0) begin
          g_cells += w * conductance[k];
          sink += w * (current[k] - conductance[k] * v_ref[k]);
        end
      end
      v_final = (avdd * g_load - sink) / (g_load + g_cells);
      tau = c_out[s] / (g_load + g_cells) * 1e9;
      if (tau > 0.0 && h > 0.0) v[s] = v_final + (v[s] - v_final) * $exp(-h / tau);
      else if (tau <= 0.0) v[s] = v_final;
    end
    iop = (avdd - v[P]) * load_conductance(P);
    ion = (avdd - v[N]) * load_conductance(N);
    vout = v[N] - v[P];
    OUTP = v[P];
    OUTN = v[N];
  endtask

  // DEFAULTS AND START
  // Ideal cells, 50 ohm loads and no pole, so the logic benches run without a parameter file.
  initial begin
    string path;

    for (int k = 0; k < CELLS; k++) begin
      current[k] = (k < 15) ? 16.0 * I_UNIT : real'(1 << (k - 15)) * I_UNIT;
      conductance[k] = 0.0;
      v_ref[k] = 0.0;
      for (int s = 0; s < 2; s++) begin
        on_delay[s][k] = 0.0;
        on_time[s][k] = 0.0;
        off_delay[s][k] = 0.0;
        off_time[s][k] = 0.0;
      end
      t_switch[k] = 0.0;
    end
    if ($value$plusargs("model_params=%s", path)) load(path);
    if ($value$plusargs("model_step=%f", time_step) && !(time_step > 0.0)) fail("model_step must be positive");
    side = '0;
    previous = '0;
    regroup();
    settle();
  end

  // the settled output, with the pole left out
  task automatic settle();
    real keep_p, keep_n;
    keep_p = c_out[P];
    keep_n = c_out[N];
    c_out[P] = 0.0;
    c_out[N] = 0.0;
    advance(0.0);
    c_out[P] = keep_p;
    c_out[N] = keep_n;
  endtask

  // time after CLK's fall at which both sides of cell k have finished switching, ns
  function automatic real ramps_end(input int k);
    real last, end_on, end_off;
    last = 0.0;
    for (int s = 0; s < 2; s++) begin
      end_on = on_delay[s][k] + on_time[s][k] / RAMP / 2.0;
      end_off = off_delay[s][k] + off_time[s][k] / RAMP / 2.0;
      if (end_on > last) last = end_on;
      if (end_off > last) last = end_off;
    end
    return last;
  endfunction

  // LATCHES
  // The switch drivers' latches pass the code on CLK's falling edge. An unknown line steers to OUTN.
  always @(negedge CLK) begin
    logic [CELLS-1:0] lines;
    logic next;
    real tau, done;

    tau = 0.0;
    for (int s = 0; s < 2; s++)
      if (c_out[s] / load_conductance(s) * 1e9 > tau) tau = c_out[s] / load_conductance(s) * 1e9;
    lines = {B, T};
    for (int k = 0; k < CELLS; k++) begin
      next = (lines[k] === 1'b1);
      if (next != side[k]) begin
        previous[k] = side[k];
        side[k] = next;
        t_switch[k] = $realtime;
        done = $realtime + ramps_end(k) + SETTLE * tau;
        if (done > busy_until) busy_until = done;
      end
    end
    regroup();
    advance(0.0);
    -> latched;
  end

  always @(PD) begin
    regroup();
    advance(0.0);
  end

  // STEPPING
  // Steps run only while a cell switches or the output settles; then the node is set to its
  // final value.
  initial begin
    forever begin
      @(latched);
      while ($realtime < busy_until) begin
        #(time_step);
        advance(time_step);
      end
      settle();
    end
  end
endmodule

// The supplies and IREF are left out: the parameter file fixes AVDD and the cells' currents at its
// corner, so a supply port here would be one that nothing reads.
module monsteer_model (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  logic [7:0] D,
  output real        OUTP,               // V, with the parameter file's termination
  output real        OUTN                // V
);
  logic [14:0] t;
  logic [3:0]  b;

  ctrl      u_ctrl (.CLK(CLK), .RST_N(RST_N), .D(D), .T(t), .B(b));
  dac_model u_dac  (.CLK(CLK), .PD(PD), .T(t), .B(b), .OUTP(OUTP), .OUTN(OUTN));
endmodule
