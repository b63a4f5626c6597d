module phase_counter (
  input  wire       rst,
  input  wire       x,
  input  wire       y,
  input  wire [5:0] modulus,
  output reg        fdiv,
  output reg        arm,
  output reg  [3:0] select
);

  // The oscillator model runs at a sixteenth of the rate, so each sign change of x or y is
  // four oscillator periods. remaining counts oscillator periods from the latest crossing to
  // the next fdiv edge. The edge itself is formed in continuous time from the states
  // rotated to the angle in select, a multiple of 22.5 degrees or one period.
  reg signed [7:0] remaining = 8'sd8;
  reg        [5:0] latched = 6'd26;
  reg              pending = 1'b0;

  initial begin
    fdiv = 1'b0;
    arm = 1'b0;
    select = 4'd0;
  end

  // Crossing just seen, from the signs after it: 0 for x rising, 1 for y rising, 2 for
  // x falling and 3 for y falling. x rising lies at 270 degrees, twelve periods in.
  wire [1:0] crossing = {~x, ~(x ^ y)};
  wire [3:0] position = 4'd12 + {crossing, 2'b00};
  wire signed [7:0] left = remaining - 8'sd4;

  // The modulus is taken when the edge is armed, before fdiv rises and clocks the
  // modulator, which keeps the counters' one-cycle latency. select is set when fdiv falls,
  // well before arm rises, so the edge term never sees it change.
  always @(posedge x or negedge x or posedge y or negedge y or posedge rst) begin
    if (rst) begin
      remaining <= 8'sd8;
      latched   <= 6'd26;
      pending   <= 1'b0;
      fdiv      <= 1'b0;
      arm       <= 1'b0;
      select    <= 4'd0;
    end else if (pending) begin
      remaining <= left + {2'b00, latched};
      pending   <= 1'b0;
      fdiv      <= 1'b1;
    end else begin
      remaining <= left;
      if (left > 8'sd0 && left <= 8'sd4) begin
        arm     <= 1'b1;
        pending <= 1'b1;
        latched <= modulus;
        select  <= position + left[3:0];
      end else if (fdiv && left <= $signed({3'b000, latched[5:1]})) begin
        fdiv   <= 1'b0;
        arm    <= 1'b0;
        select <= position + left[3:0];
      end
    end
  end

endmodule
