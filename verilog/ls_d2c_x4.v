// ls_d2c_x4: level shifter DSL pair A/A_N -> CMOS X, X = A, quadruple drive
// Functional model (fractionswing). DSL pairs: the true pin is 1 when its leg is the
// high one (~VREF - Vtn), the _N pin carries the complement. Open-drain outputs X/X_N
// need a receiving load stage (another DSL cell or dsl_term) to have levels at all.
`timescale 1ns/1ps
`default_nettype none
module ls_d2c_x4 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
    inout  wire VREF,
`endif
    input  wire A,
    input  wire A_N,
    output wire X
);
    assign X = A;
endmodule
`default_nettype wire
