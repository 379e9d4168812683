// dsl_buf_x1: DSL buffer, X = A
// Functional model (fractionswing). DSL pairs: the true pin is 1 when its leg is the
// high one (~VREF - Vtn), the _N pin carries the complement. Open-drain outputs X/X_N
// need a receiving load stage (another DSL cell or dsl_term) to have levels at all.
`timescale 1ns/1ps
`default_nettype none
module dsl_buf_x1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
    inout  wire VREF,
`endif
    input  wire A,
    input  wire A_N,
    output wire X,
    output wire X_N
);
    assign X   = A;
    assign X_N = ~X;
endmodule
`default_nettype wire
