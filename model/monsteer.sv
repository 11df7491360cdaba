// Real-number model of monsteer: ctrl, then 19 current cells into the two rppd loads.

module dac_model (
  input logic        CLK,
  input logic        PD,
  input logic [14:0] T,
  input logic [3:0]  B
);
  localparam int  CELLS = 19;            // T[0..14], then B[0..3]
  localparam real I_UNIT = 4.0e-3 / 255.0;
  localparam real R_LOAD = 50.0;

  real i_cell [CELLS];                   // current of each cell, A
  real iop, ion;                         // currents sunk from OUTP and OUTN, A
  real vout;                             // V(OUTN) - V(OUTP), V
  logic [CELLS-1:0] on;                  // cells steered to OUTP

  initial begin
    for (int k = 0; k < 15; k++) i_cell[k] = 16.0 * I_UNIT;
    for (int k = 0; k < 4; k++) i_cell[15 + k] = real'(1 << k) * I_UNIT;
    on = '0;
  end

  // the switch drivers' latches pass the code on CLK's falling edge
  always @(negedge CLK) on <= {B, T};

  always @* begin
    iop = 0.0;
    ion = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      if (PD) ;
      else if (on[k]) iop += i_cell[k];
      else ion += i_cell[k];
    end
    vout = R_LOAD * (iop - ion);
  end
endmodule

module monsteer_model (
  input logic       CLK,
  input logic       RST_N,
  input logic       PD,
  input logic [7:0] D
);
  logic [14:0] t;
  logic [3:0]  b;

  ctrl      u_ctrl (.CLK(CLK), .RST_N(RST_N), .D(D), .T(t), .B(b));
  dac_model u_dac  (.CLK(CLK), .PD(PD), .T(t), .B(b));
endmodule
