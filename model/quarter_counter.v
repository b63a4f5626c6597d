module quarter_counter (
  input  wire       rst,
  input  wire       x,
  input  wire       y,
  input  wire [5:0] modulus,
  output reg        fdiv,
  output reg        arm,
  output reg  [1:0] select
);

  reg [5:0] count = 6'd3;
  reg [5:0] half = 6'd13;

  initial begin
    fdiv = 1'b0;
    arm = 1'b0;
    select = 2'd0;
  end

  // Crossing just seen, from the signs after it: 0 for x rising, 1 for y
  // rising, 2 for x falling and 3 for y falling.
  wire [1:0] crossing = {~x, ~(x ^ y)};

  // Every sign change of x or y is one period of the real oscillator. The
  // count reloads on the crossing where it ends, with the values the
  // modulator set just after the previous reload.
  always @(posedge x or negedge x or posedge y or negedge y or posedge rst) begin
    if (rst) begin
      count  <= 6'd3;
      half   <= 6'd13;
      fdiv   <= 1'b0;
      arm    <= 1'b0;
      select <= crossing + 2'd3;
    end else if (count == 6'd1) begin
      count <= modulus;
      half  <= modulus >> 1;
      fdiv  <= 1'b1;
    end else begin
      count <= count - 6'd1;
      if (count == 6'd2) arm <= 1'b1;

      // The phase for the next reload is chosen as fdiv falls. arm falls on
      // the same crossing with the same ramp, so the analog term stays
      // under the counter's output and no step reaches fdiv. Sharing the
      // crossing also saves one set of bridge breakpoints.
      if (count - 6'd1 == half) begin
        fdiv   <= 1'b0;
        arm    <= 1'b0;
        select <= crossing + half[1:0];
      end
    end
  end

endmodule
