module band_search (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        decide,
  input  logic [14:0] count,
  output logic [3:0]  band,
  output logic        last
);

  localparam logic [14:0] WINDOW = 15'd256;

  logic [3:0] chosen;
  logic [3:0] trial_bit;

  // one bit a step from the top, kept while fdiv is slow
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      chosen    <= 4'd0;
      trial_bit <= 4'b1000;
    end else if (start) begin
      chosen    <= 4'd0;
      trial_bit <= 4'b1000;
    end else if (decide) begin
      if (count < WINDOW) chosen <= chosen | trial_bit;
      trial_bit <= trial_bit >> 1;
    end
  end

  assign band = chosen | trial_bit;
  assign last = trial_bit[0];

endmodule
