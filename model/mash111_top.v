module mash111_top (
  input  wire [22:0] in,
  output wire [5:0]  out
);

  // in:  rst fdiv nint[4:0] frac[15:0]
  // out: n[2:0] a[1:0] n[3]
  wire [3:0] n;
  wire [1:0] a;
  reg        started = 1'b0;

  mash111 modulator (
    .clk_div(in[21]), .rst(in[22]), .nint(in[20:16]), .frac(in[15:0]), .n(n), .a(a)
  );

  // A deck that never asserts rst would otherwise see M = 0 until the first
  // fdiv edge, because Verilator starts every flop at zero.
  always @(posedge in[21] or posedge in[22]) started <= 1'b1;

  // n3 goes last so that a deck listing only the first outputs still reads
  // n[2:0] and a in their old places.
  assign out = started ? {n[2:0], a, n[3]} : {3'd6, 2'd2, 1'b0};

endmodule
