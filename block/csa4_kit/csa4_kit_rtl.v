// csa4_kit: the 4-bit carry-select adder of block/csa4, written for Yosys onto the
// kit's sky130_fd_sc_hd cells only (the comparison of issue 15). Same ports and the
// same function as csa4's adder: two ripple chains (carry in 0 and 1), the sum and
// carry selected by CI, outputs clamped under SLEEP as csa4's isolation cells do
// (S[0], S[2], CO low; S[1], S[3] high). csa4's CVSL side outputs SC are not part
// of the adder and are left out.
module csa4_kit (
  input  [3:0] A,
  input  [3:0] B,
  input        CI,
  input        SLEEP,
  output [3:0] S,
  output       CO
);
  wire [4:0] c0, c1;
  wire [3:0] s0, s1;
  assign c0[0] = 1'b0;
  assign c1[0] = 1'b1;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : chain
      assign s0[i] = A[i] ^ B[i] ^ c0[i];
      assign c0[i + 1] = (A[i] & B[i]) | (A[i] & c0[i]) | (B[i] & c0[i]);
      assign s1[i] = A[i] ^ B[i] ^ c1[i];
      assign c1[i + 1] = (A[i] & B[i]) | (A[i] & c1[i]) | (B[i] & c1[i]);
    end
  endgenerate
  wire [3:0] s = CI ? s1 : s0;
  wire co = CI ? c1[4] : c0[4];
  assign S = {s[3] | SLEEP, s[2] & ~SLEEP, s[1] | SLEEP, s[0] & ~SLEEP};
  assign CO = co & ~SLEEP;
endmodule
