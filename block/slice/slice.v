// slice: CMOS -> DSL -> CMOS: y = a ^ b two clocks later
// GENERATED from block/slice/design.yaml by `fractionswing block --netlist slice`: do not edit.
module slice (clk, a, b, c, y);
  input clk;
  input a;
  input b;
  input c;
  output y;
  wire a_q, b_q, c_q, pa, pa_n, pb, pb_n, pc;
  wire pc_n, pa2, pa2_n, px, px_n, y_d;

  sky130_fd_sc_hd__dfxtp_1 ra (.CLK(clk), .D(a), .Q(a_q));
  sky130_fd_sc_hd__dfxtp_1 rb (.CLK(clk), .D(b), .Q(b_q));
  sky130_fd_sc_hd__dfxtp_1 rc (.CLK(clk), .D(c), .Q(c_q));
  ls_c2d_x1 ua (.A(a_q), .X(pa), .X_N(pa_n));
  ls_c2d_x1 ub (.A(b_q), .X(pb), .X_N(pb_n));
  ls_c2d_x1 uc (.A(c_q), .X(pc), .X_N(pc_n));
  dsl_buf_x1 ubuf (.A(pa), .A_N(pa_n), .X(pa2), .X_N(pa2_n));
  dsl_xor2_x1 uxor (.A(pa2), .A_N(pa2_n), .B(pb), .B_N(pb_n), .X(px), .X_N(px_n));
  dsl_term uterm (.A(pc), .A_N(pc_n));
  ls_d2c_x1 uout (.A(px), .A_N(px_n), .X(y_d));
  sky130_fd_sc_hd__dfxtp_1 ry (.CLK(clk), .D(y_d), .Q(y));
endmodule
