// vref_island: y = a & ~SLEEP, and the island's VREF (vref_sw's model) is ~SLEEP;
// every {a, SLEEP} after every other (16 ordered pairs).
`timescale 1ns/1ps
module vref_island_tb;
  reg a = 0, SLEEP = 0;
  wire y;
  vref_island dut (.a(a), .SLEEP(SLEEP), .y(y));
  integer i, errors = 0, checked = 0;
  initial begin
    for (i = 0; i < 32; i = i + 1) begin
      {a, SLEEP} = (i % 2 == 0) ? i[4:3] : i[2:1];
      #10;
      checked = checked + 1;
      if (y !== (a & ~SLEEP) || dut.VREF !== ~SLEEP) errors = errors + 1;
    end
    if (errors == 0 && checked == 32) $display("SIM PASS %0d vectors", checked);
    else $display("SIM FAIL %0d vectors, %0d errors", checked, errors);
    $finish;
  end
endmodule
