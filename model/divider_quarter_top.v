module divider_quarter_top (
  input  wire [23:0] in,
  output wire [8:0]  out
);

  // in:  rst x y nint[4:0] frac[15:0]
  // out: fdiv arm select[1:0] n[2:0] a[1:0]
  wire       rst = in[23];
  wire       x = in[22];
  wire       y = in[21];
  wire [2:0] n;
  wire [1:0] a;
  reg        started = 1'b0;
  reg  [4:0] count = 5'd3;
  reg  [4:0] half = 5'd13;
  reg        fdiv = 1'b0;
  reg        arm = 1'b0;
  reg  [1:0] select = 2'd0;
  wire [4:0] modulus = started ? {n, 2'b00} + {3'b000, a} : 5'd26;

  // Crossing just seen, from the signs after it: 0 for x rising, 1 for y
  // rising, 2 for x falling and 3 for y falling.
  wire [1:0] crossing = {~x, ~(x ^ y)};

  // Every flop starts at zero in this simulator, so M = 26 is forced until
  // the modulator has seen its first edge or a reset.
  always @(posedge fdiv or posedge rst) started <= 1'b1;

  // Every sign change of x or y is one period of the real oscillator. The
  // count reloads on the crossing where it ends, with the values the
  // modulator set just after the previous reload.
  always @(posedge x or negedge x or posedge y or negedge y or posedge rst) begin
    if (rst) begin
      count  <= 5'd3;
      half   <= 5'd13;
      fdiv   <= 1'b0;
      arm    <= 1'b0;
      select <= crossing + 2'd3;
    end else if (count == 5'd1) begin
      count <= modulus;
      half  <= modulus >> 1;
      fdiv  <= 1'b1;
    end else begin
      count <= count - 5'd1;
      if (count == 5'd2) arm <= 1'b1;

      // The phase for the next reload is chosen as fdiv falls. arm falls on
      // the same crossing with the same ramp, so the analog term stays
      // under the counter's output and no step reaches fdiv. Sharing the
      // crossing also saves one set of bridge breakpoints.
      if (count - 5'd1 == half) begin
        fdiv   <= 1'b0;
        arm    <= 1'b0;
        select <= crossing + half[1:0];
      end
    end
  end

  mash111 modulator (
    .clk_div(fdiv), .rst(rst), .nint(in[20:16]), .frac(in[15:0]), .n(n), .a(a)
  );

  assign out = {fdiv, arm, select, n, a};

endmodule
