// Exhaustive gate-level check of block/csa4 (block/csa4_kit with CSA4_KIT defined,
// csa4_kit_tb.v) against the behavioural adder
// (csa4_model.v): all 512 vectors {A, B, CI}, each applied awake and then asleep, so
// every vector is also seen right after a wake-up (511 sleep -> wake transitions).
`timescale 1ns/1ps
`include "csa4_model.v"
`ifdef CSA4_KIT
module csa4_kit_tb;
`else
module csa4_tb;
`endif
  reg [3:0] A = 0, B = 0;
  reg CI = 0, SLEEP = 0;
  wire [3:0] S, m_S;
  wire CO, m_CO;
  wire [1:0] m_SC;
`ifdef CSA4_KIT
  csa4_kit dut (.A(A), .B(B), .CI(CI), .SLEEP(SLEEP), .S(S), .CO(CO));
`else
  wire [1:0] SC;
  csa4 dut (.A(A), .B(B), .CI(CI), .SLEEP(SLEEP), .S(S), .CO(CO), .SC(SC));
`endif
  csa4_model model (.A(A), .B(B), .CI(CI), .SLEEP(SLEEP), .S(m_S), .CO(m_CO), .SC(m_SC));
  integer v, sl, errors = 0, checked = 0;
  reg bad;
  initial begin
    for (v = 0; v < 512; v = v + 1) begin
      for (sl = 0; sl < 2; sl = sl + 1) begin
        {A, B, CI} = v;
        SLEEP = sl;
        #10;
        bad = (S !== m_S) || (CO !== m_CO);
`ifndef CSA4_KIT
        // awake: the CVSL side path agrees; VREF (vref_sw's model) is 1 awake, 0 asleep
        if (!sl && SC !== m_SC) bad = 1;
        if (dut.VREF !== !sl) bad = 1;
`endif
        checked = checked + 1;
        if (bad) begin
          errors = errors + 1;
          if (errors < 10) $display("MISMATCH A=%h B=%h CI=%b SLEEP=%b: S=%b CO=%b want S=%b CO=%b",
                                     A, B, CI, SLEEP, S, CO, m_S, m_CO);
        end
      end
    end
    if (errors == 0 && checked == 1024) $display("SIM PASS %0d vectors", checked);
    else $display("SIM FAIL %0d vectors, %0d errors", checked, errors);
    $finish;
  end
endmodule
