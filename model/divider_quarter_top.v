module divider_quarter_top (
  input  wire [23:0] in,
  output wire [9:0]  out
);

  // in:  rst x y nint[4:0] frac[15:0]
  // out: fdiv arm select[1:0] n[2:0] a[1:0] n[3]
  wire       rst = in[23];
  wire [3:0] n;
  wire [1:0] a;
  wire       fdiv;
  wire       arm;
  wire [1:0] select;
  reg        started = 1'b0;

  // Every flop starts at zero in this simulator, so M = 26 is forced until
  // the modulator has seen its first edge or a reset.
  always @(posedge fdiv or posedge rst) started <= 1'b1;

  quarter_counter counter (
    .rst(rst), .x(in[22]), .y(in[21]), .modulus(started ? {n, a} : 6'd26),
    .fdiv(fdiv), .arm(arm), .select(select)
  );

  mash111 modulator (
    .clk_div(fdiv), .rst(rst), .nint(in[20:16]), .frac(in[15:0]), .n(n), .a(a)
  );

  // n3 goes last so that a deck listing only the first outputs still reads
  // n[2:0] and a in their old places.
  assign out = {fdiv, arm, select, n[2:0], a, n[3]};

endmodule
