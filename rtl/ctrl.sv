// Input register, thermometer decoder and matched binary delay of monsteer.

module ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [7:0]  D,
  output logic [14:0] T,
  output logic [3:0]  B
);

  localparam logic [7:0] RESET_CODE = 8'h80;  // mid-scale

  logic        clk_d;  // CLK after the launch delay
  logic [7:0]  q;
  logic [7:0]  p;      // after the literal buffers
  logic [14:0] t_dec;
  logic [3:0]  b_dly;

  // Every line passes the same named kit cells, kept through synthesis: literal buffer, two NAND
  // levels, row buffer. Left to the mapper, the decoder was 0 to 5 stages deep and the lines were
  // 0.5 to 0.7 ns apart at ss_cold.

  // LAUNCH DELAY
  // One delay on the register's clock sets the hold margin of all 19 lines. It acts on the rising
  // edge alone, so its rise and fall asymmetry adds no skew between lines. D changes half a period
  // from CLK's rising edge and still meets the register's setup and hold on the delayed clock.
  ctrl_launch u_launch (.a(CLK), .y(clk_d));

  // INPUT REGISTER
  always_ff @(posedge clk_d or negedge RST_N) begin
    if (!RST_N) q <= RESET_CODE;
    else        q <= D;
  end

  // LITERAL BUFFERS
  // Bit 7 drives 20 decoder inputs. The binary bits pass the same cell to match its delay.
  for (genvar i = 0; i < 8; i++) begin : g_lit
    (* keep *) sg13g2_buf_8 u_buf (.A(q[i]), .X(p[i]));
  end

  // DECODER
  ctrl_dec u_dec (.x(p[7:4]), .t(t_dec));

  // MATCHED DELAY
  // The decoder's two levels, as an inverter and a nand2 with its inputs tied.
  for (genvar i = 0; i < 4; i++) begin : g_bmatch
    logic nb;
    (* keep *) sg13g2_inv_1   u_l1 (.A(p[i]), .Y(nb));
    (* keep *) sg13g2_nand2_1 u_l2 (.A(nb), .B(nb), .Y(b_dly[i]));
  end

  // OUTPUT ROW
  for (genvar k = 0; k < 15; k++) begin : g_trow
    ctrl_row u_row (.a(t_dec[k]), .y(T[k]));
  end
  for (genvar i = 0; i < 4; i++) begin : g_brow
    ctrl_row u_row (.a(b_dly[i]), .y(B[i]));
  end

endmodule

// THERMOMETER DECODER
// t[k] = x > k, each line a NAND of its minimal cover's terms. No level-1 gate is shared, so each
// drives one input, and a line with a single term takes it on both inputs of its nand2 (t14 on an
// inverter).
module ctrl_dec (
  input  logic [3:0]  x,
  output logic [14:0] t
);
  // t0 = x3 + x2 + x1 + x0
  logic [3:0] a0;
  (* keep *) sg13g2_inv_1 u0a (.A(x[3]), .Y(a0[0]));
  (* keep *) sg13g2_inv_1 u0b (.A(x[2]), .Y(a0[1]));
  (* keep *) sg13g2_inv_1 u0c (.A(x[1]), .Y(a0[2]));
  (* keep *) sg13g2_inv_1 u0d (.A(x[0]), .Y(a0[3]));
  (* keep *) sg13g2_nand4_1 u0 (.A(a0[0]), .B(a0[1]), .C(a0[2]), .D(a0[3]), .Y(t[0]));
  // t1 = x3 + x2 + x1
  logic [2:0] a1;
  (* keep *) sg13g2_inv_1 u1a (.A(x[3]), .Y(a1[0]));
  (* keep *) sg13g2_inv_1 u1b (.A(x[2]), .Y(a1[1]));
  (* keep *) sg13g2_inv_1 u1c (.A(x[1]), .Y(a1[2]));
  (* keep *) sg13g2_nand3_1 u1 (.A(a1[0]), .B(a1[1]), .C(a1[2]), .Y(t[1]));
  // t2 = x3 + x2 + x1 x0
  logic [2:0] a2;
  (* keep *) sg13g2_inv_1   u2a (.A(x[3]), .Y(a2[0]));
  (* keep *) sg13g2_inv_1   u2b (.A(x[2]), .Y(a2[1]));
  (* keep *) sg13g2_nand2_1 u2c (.A(x[1]), .B(x[0]), .Y(a2[2]));
  (* keep *) sg13g2_nand3_1 u2 (.A(a2[0]), .B(a2[1]), .C(a2[2]), .Y(t[2]));
  // t3 = x3 + x2
  logic [1:0] a3;
  (* keep *) sg13g2_inv_1   u3a (.A(x[3]), .Y(a3[0]));
  (* keep *) sg13g2_inv_1   u3b (.A(x[2]), .Y(a3[1]));
  (* keep *) sg13g2_nand2_1 u3 (.A(a3[0]), .B(a3[1]), .Y(t[3]));
  // t4 = x3 + x2 x1 + x2 x0
  logic [2:0] a4;
  (* keep *) sg13g2_inv_1   u4a (.A(x[3]), .Y(a4[0]));
  (* keep *) sg13g2_nand2_1 u4b (.A(x[2]), .B(x[1]), .Y(a4[1]));
  (* keep *) sg13g2_nand2_1 u4c (.A(x[2]), .B(x[0]), .Y(a4[2]));
  (* keep *) sg13g2_nand3_1 u4 (.A(a4[0]), .B(a4[1]), .C(a4[2]), .Y(t[4]));
  // t5 = x3 + x2 x1
  logic [1:0] a5;
  (* keep *) sg13g2_inv_1   u5a (.A(x[3]), .Y(a5[0]));
  (* keep *) sg13g2_nand2_1 u5b (.A(x[2]), .B(x[1]), .Y(a5[1]));
  (* keep *) sg13g2_nand2_1 u5 (.A(a5[0]), .B(a5[1]), .Y(t[5]));
  // t6 = x3 + x2 x1 x0
  logic [1:0] a6;
  (* keep *) sg13g2_inv_1   u6a (.A(x[3]), .Y(a6[0]));
  (* keep *) sg13g2_nand3_1 u6b (.A(x[2]), .B(x[1]), .C(x[0]), .Y(a6[1]));
  (* keep *) sg13g2_nand2_1 u6 (.A(a6[0]), .B(a6[1]), .Y(t[6]));
  // t7 = x3
  logic a7;
  (* keep *) sg13g2_inv_1   u7a (.A(x[3]), .Y(a7));
  (* keep *) sg13g2_nand2_1 u7 (.A(a7), .B(a7), .Y(t[7]));
  // t8 = x3 x2 + x3 x1 + x3 x0
  logic [2:0] a8;
  (* keep *) sg13g2_nand2_1 u8a (.A(x[3]), .B(x[2]), .Y(a8[0]));
  (* keep *) sg13g2_nand2_1 u8b (.A(x[3]), .B(x[1]), .Y(a8[1]));
  (* keep *) sg13g2_nand2_1 u8c (.A(x[3]), .B(x[0]), .Y(a8[2]));
  (* keep *) sg13g2_nand3_1 u8 (.A(a8[0]), .B(a8[1]), .C(a8[2]), .Y(t[8]));
  // t9 = x3 x2 + x3 x1
  logic [1:0] a9;
  (* keep *) sg13g2_nand2_1 u9a (.A(x[3]), .B(x[2]), .Y(a9[0]));
  (* keep *) sg13g2_nand2_1 u9b (.A(x[3]), .B(x[1]), .Y(a9[1]));
  (* keep *) sg13g2_nand2_1 u9 (.A(a9[0]), .B(a9[1]), .Y(t[9]));
  // t10 = x3 x2 + x3 x1 x0
  logic [1:0] a10;
  (* keep *) sg13g2_nand2_1 u10a (.A(x[3]), .B(x[2]), .Y(a10[0]));
  (* keep *) sg13g2_nand3_1 u10b (.A(x[3]), .B(x[1]), .C(x[0]), .Y(a10[1]));
  (* keep *) sg13g2_nand2_1 u10 (.A(a10[0]), .B(a10[1]), .Y(t[10]));
  // t11 = x3 x2
  logic a11;
  (* keep *) sg13g2_nand2_1 u11a (.A(x[3]), .B(x[2]), .Y(a11));
  (* keep *) sg13g2_nand2_1 u11 (.A(a11), .B(a11), .Y(t[11]));
  // t12 = x3 x2 x1 + x3 x2 x0
  logic [1:0] a12;
  (* keep *) sg13g2_nand3_1 u12a (.A(x[3]), .B(x[2]), .C(x[1]), .Y(a12[0]));
  (* keep *) sg13g2_nand3_1 u12b (.A(x[3]), .B(x[2]), .C(x[0]), .Y(a12[1]));
  (* keep *) sg13g2_nand2_1 u12 (.A(a12[0]), .B(a12[1]), .Y(t[12]));
  // t13 = x3 x2 x1
  logic a13;
  (* keep *) sg13g2_nand3_1 u13a (.A(x[3]), .B(x[2]), .C(x[1]), .Y(a13));
  (* keep *) sg13g2_nand2_1 u13 (.A(a13), .B(a13), .Y(t[13]));
  // t14 = x3 x2 x1 x0
  // The nand4 was the slowest first level, 60 ps behind every other line at the slow corner, so
  // its second level is an inverter, which loads it with one input instead of two.
  logic a14;
  (* keep *) sg13g2_nand4_1 u14a (.A(x[3]), .B(x[2]), .C(x[1]), .D(x[0]), .Y(a14));
  (* keep *) sg13g2_inv_1   u14 (.A(a14), .Y(t[14]));
endmodule

// LAUNCH DELAY
// sd3, sd1 and a buf_1 centre the lines in the latches' window at ctrl's pins (0.65 to 2.13 ns
// after CLK, flow/ctrl.sdc). With sd2 in place of sd1 the slowest line came at 1.82 ns at ss_cold,
// and with a buf_2 in place of the buf_1 the fastest line came 7 ps early in the flow's fast corner.
module ctrl_launch (
  input  logic a,
  output logic y
);
  logic m1, m2;
  (* keep *) sg13g2_dlygate4sd3_1 u_dly1 (.A(a),  .X(m1));
  (* keep *) sg13g2_dlygate4sd1_1 u_dly2 (.A(m1), .X(m2));
  (* keep *) sg13g2_buf_4         u_buf  (.A(m2), .X(y));
endmodule

// OUTPUT ROW BUFFER
module ctrl_row (
  input  logic a,
  output logic y
);
  (* keep *) sg13g2_buf_2 u_buf (.A(a), .X(y));
endmodule
