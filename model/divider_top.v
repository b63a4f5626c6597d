module divider_top (
  input  wire [22:0] in,
  output wire [7:0]  out
);

  // in:  rst clk nint[4:0] frac[15:0]
  // out: fdiv arm n[2:0] a[1:0] n[3]
  wire       rst = in[22];
  wire       clk = in[21];
  wire [3:0] n;
  wire [1:0] a;
  reg        started = 1'b0;
  reg  [5:0] count = 6'd1;
  reg  [5:0] half = 6'd13;
  reg        fdiv = 1'b0;
  reg        arm = 1'b0;
  wire [5:0] modulus = started ? {n, a} : 6'd26;

  // Every flop starts at zero in this simulator, so M = 26 is forced until
  // the modulator has seen its first edge or a reset.
  always @(posedge fdiv or posedge rst) started <= 1'b1;

  // reload on the edge where the count ends, with the values the modulator
  // set just after the previous reload
  always @(posedge clk or posedge rst) begin
    if (rst) begin
      count <= 6'd1;
      half  <= 6'd13;
      fdiv  <= 1'b0;
    end else if (count == 6'd1) begin
      count <= modulus;
      half  <= modulus >> 1;
      fdiv  <= 1'b1;
    end else begin
      count <= count - 6'd1;
      if (count - 6'd1 == half) fdiv <= 1'b0;
    end
  end

  // arm spans the low half-cycles either side of the reload edge, so the
  // analog edge can be taken from the oscillator itself
  always @(negedge clk or posedge rst) begin
    if (rst) arm <= 1'b0;
    else arm <= (count == 6'd1);
  end

  mash111 modulator (
    .clk_div(fdiv), .rst(rst), .nint(in[20:16]), .frac(in[15:0]), .n(n), .a(a)
  );

  // n3 goes last so that a deck listing only the first outputs still reads
  // n[2:0] and a in their old places.
  assign out = {fdiv, arm, n[2:0], a, n[3]};

endmodule
