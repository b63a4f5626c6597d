`timescale 1ps/1ps

module tb_mash111;

  logic        clk_div = 1'b0;
  logic        rst = 1'b1;
  logic [4:0]  nint;
  logic [15:0] frac;
  logic [3:0]  n;
  logic [1:0]  a;
  integer      cycles, value, k;

  mash111 dut (
    .clk_div(clk_div), .rst(rst), .nint(nint), .frac(frac), .n(n), .a(a)
  );

  // shortest divider cycle
  always #3250 clk_div = ~clk_div;

  initial begin
    if (!$value$plusargs("nint=%d", value)) value = 26;
    nint = value[4:0];
    if (!$value$plusargs("frac=%d", value)) value = 39322;
    frac = value[15:0];
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;

    // outputs held while reset is asserted
    repeat (3) @(negedge clk_div) $display("reset %b %b", n, a);

    // release between edges, then one line per cycle, sampled mid-cycle
    rst = 1'b0;
    for (k = 0; k < cycles; k = k + 1) begin
      @(negedge clk_div);
      if ((^{n, a}) === 1'bx) $display("unknown %b %b", n, a);
      else $display("m %0d", 4 * n + a);
    end
    $finish;
  end

endmodule
