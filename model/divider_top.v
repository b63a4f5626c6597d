module divider_top (
  input  wire [22:0] in,
  output wire [6:0]  out
);

  // in:  rst clk nint[4:0] frac[15:0]
  // out: fdiv arm n[2:0] a[1:0]
  wire       rst = in[22];
  wire       clk = in[21];
  wire [2:0] n;
  wire [1:0] a;
  reg        started = 1'b0;
  reg  [4:0] count = 5'd1;
  reg  [4:0] half = 5'd13;
  reg        fdiv = 1'b0;
  reg        arm = 1'b0;
  wire [4:0] modulus = started ? {n, 2'b00} + {3'b000, a} : 5'd26;

  // Every flop starts at zero in this simulator, so M = 26 is forced until
  // the modulator has seen its first edge or a reset.
  always @(posedge fdiv or posedge rst) started <= 1'b1;

  // reload on the edge where the count ends, with the values the modulator
  // set just after the previous reload
  always @(posedge clk or posedge rst) begin
    if (rst) begin
      count <= 5'd1;
      half  <= 5'd13;
      fdiv  <= 1'b0;
    end else if (count == 5'd1) begin
      count <= modulus;
      half  <= modulus >> 1;
      fdiv  <= 1'b1;
    end else begin
      count <= count - 5'd1;
      if (count - 5'd1 == half) fdiv <= 1'b0;
    end
  end

  // arm spans the low half-cycles either side of the reload edge, so the
  // analog edge can be taken from the oscillator itself
  always @(negedge clk or posedge rst) begin
    if (rst) arm <= 1'b0;
    else arm <= (count == 5'd1);
  end

  mash111 modulator (
    .clk_div(fdiv), .rst(rst), .nint(in[20:16]), .frac(in[15:0]), .n(n), .a(a)
  );

  assign out = {fdiv, arm, n, a};

endmodule
