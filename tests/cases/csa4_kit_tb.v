// Exhaustive gate-level check of block/csa4_kit: csa4's testbench without the CVSL side
// outputs and VREF (the kit-only adder has neither).
`define CSA4_KIT
`include "csa4_tb.v"
