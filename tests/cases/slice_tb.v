// Gate-level check of the routed demonstrator block: random a, b, c for many
// clocks; y must equal a ^ b launched two clocks earlier (two flip-flop stages).
`timescale 1ns/1ps
module slice_tb;
  reg clk = 0, a = 0, b = 0, c = 0;
  wire y;
  slice dut (.clk(clk), .a(a), .b(b), .c(c), .y(y));
  reg [1:0] hist [0:1];  // hist[0]: the inputs applied two clocks before the check
  integer i, errors = 0, checked = 0;
  always #5 clk = ~clk;
  initial begin
    hist[0] = 0; hist[1] = 0;
    for (i = 0; i < 200; i = i + 1) begin
      @(negedge clk);
      if (i >= 3) begin
        checked = checked + 1;
        if (y !== (hist[0][1] ^ hist[0][0])) begin
          errors = errors + 1;
          $display("MISMATCH at vector %0d: y=%b want %b", i, y, hist[0][1] ^ hist[0][0]);
        end
      end
      hist[1] = hist[0];
      hist[0] = {a, b};
      a = $random; b = $random; c = $random;
    end
    if (errors == 0 && checked > 100) $display("SIM PASS %0d vectors", checked);
    else $display("SIM FAIL %0d vectors, %0d errors", checked, errors);
    $finish;
  end
endmodule
