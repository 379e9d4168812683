// ls_c2d_x2: level shifter CMOS A -> DSL pair X/X_N, X = A, double drive (two pull-downs per leg)
// Functional model (fractionswing). DSL pairs: the true pin is 1 when its leg is the
// high one (~VREF - Vtn), the _N pin carries the complement. Open-drain outputs X/X_N
// need a receiving load stage (another DSL cell or dsl_term) to have levels at all.
`timescale 1ns/1ps
`default_nettype none
module ls_c2d_x2 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
    inout  wire VREF,
`endif
    input  wire A,
    output wire X,
    output wire X_N
);
    assign X   = A;
    assign X_N = ~X;
endmodule
`default_nettype wire
