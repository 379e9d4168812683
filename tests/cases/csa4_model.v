// Behavioural model of the issue-15 adder (block/csa4, block/csa4_kit):
// {CO, S} = A + B + CI while awake; asleep the outputs are clamped by the isolation
// cells: S = 4'b1010 (S[1], S[3] by iso_d2c_hi, S[0], S[2] by iso_d2c_lo), CO = 0.
// SC: csa4's CVSL side path, the low two sum bits (not clamped; valid awake only).
module csa4_model (input [3:0] A, input [3:0] B, input CI, input SLEEP,
                   output [3:0] S, output CO, output [1:0] SC);
  wire [4:0] sum = A + B + CI;
  assign S = SLEEP ? 4'b1010 : sum[3:0];
  assign CO = SLEEP ? 1'b0 : sum[4];
  assign SC = sum[1:0];
endmodule
