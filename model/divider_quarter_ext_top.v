module divider_quarter_ext_top (
  input  wire [24:0] in,
  output wire [8:0]  out
);

  // in:  rst x y clock_mod nint[4:0] frac[15:0]
  // out: fdiv arm select[1:0] n[2:0] a[1:0]
  wire       rst = in[24];
  wire       x = in[23];
  wire       y = in[22];
  wire       clock_mod = in[21];
  wire [2:0] n;
  wire [1:0] a;
  reg        started = 1'b0;
  wire [4:0] modulus = started ? {n, 2'b00} + {3'b000, a} : 5'd26;
  reg  [4:0] count = 5'd3;
  reg  [4:0] half = 5'd13;
  reg        fdiv = 1'b0;
  reg        arm = 1'b0;
  reg  [1:0] select = 2'd0;

  // crossing just seen: 0 for x rising, 1 for y rising, 2 for x falling, 3 for y falling
  wire [1:0] crossing = {~x, ~(x ^ y)};

  // Every flop starts at zero in this simulator, so M = 26 is forced until the modulator has
  // seen its first clock or a reset.
  always @(posedge clock_mod or posedge rst) started <= 1'b1;

  // Same count, reload and edge selection as divider_quarter_top. The modulator has its own
  // clock input, so a deck can clock it as the transistor loop's modulator is clocked. Both sit
  // in one library because two Verilator libraries in one ngspice run crashed it.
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
      if (count - 5'd1 == half) begin
        fdiv   <= 1'b0;
        arm    <= 1'b0;
        select <= crossing + half[1:0];
      end
    end
  end

  mash111 modulator (
    .clk_div(clock_mod), .rst(rst), .nint(in[20:16]), .frac(in[15:0]), .n(n), .a(a)
  );

  assign out = {fdiv, arm, select, n, a};

endmodule
