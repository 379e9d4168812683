// Gate-level check of the routed slice block, exhaustive: every ordered pair of
// input vectors {a, b, c} (64 pairs, each vector applied after the previous one,
// so every input transition is seen). y must equal the behavioural model's output
// for the inputs launched two clocks earlier (two flip-flop stages).
`timescale 1ns/1ps
module slice_model (input a, b, c, output y);
  assign y = a ^ b;
endmodule

module slice_tb;
  reg clk = 0, a = 0, b = 0, c = 0;
  wire y, y_model;
  reg [2:0] hist0 = 0;  // at a check: the inputs applied two clocks before (set one clock ago)
  slice dut (.clk(clk), .a(a), .b(b), .c(c), .y(y));
  slice_model model (.a(hist0[2]), .b(hist0[1]), .c(hist0[0]), .y(y_model));
  integer i, k, errors = 0, checked = 0;
  reg [2:0] v;
  always #5 clk = ~clk;
  initial begin
    for (i = 0; i < 128 + 3; i = i + 1) begin
      @(negedge clk);
      if (i >= 3) begin
        checked = checked + 1;
        if (y !== y_model) begin
          errors = errors + 1;
          $display("MISMATCH at vector %0d: y=%b want %b", i, y, y_model);
        end
      end
      hist0 = {a, b, c};
      // vector i: pair i/2 = (first, second), first applied at even i, second at odd
      k = i / 2;
      v = (i % 2 == 0) ? k[5:3] : k[2:0];
      {a, b, c} = v;
    end
    if (errors == 0 && checked == 128) $display("SIM PASS %0d vectors", checked);
    else $display("SIM FAIL %0d vectors, %0d errors", checked, errors);
    $finish;
  end
endmodule
