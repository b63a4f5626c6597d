module gain_measure (
  input  logic [10:0] count_low,
  input  logic [10:0] count_high,
  output logic [3:0]  code
);

  localparam int WINDOW = 512;
  localparam int SPAN_MAX = 63;

  // (0.5 + 0.1 code) x span x slope for Icp x Kvco = 50 uA x 150 MHz/V at N.f = 26.6,
  // with the taps 0.45 V apart and the slope in units of 1/256
  localparam int TARGET = 26608;

  logic [5:0]  span;
  logic [2:0]  segment;
  logic [9:0]  slope;
  logic [15:0] product;
  logic signed [15:0] below;
  logic [20:0] best_error;
  logic [20:0] error;
  logic [20:0] scaled;

  always_comb begin
    if (count_high <= count_low) span = 6'd0;
    else if (count_high - count_low > 11'(SPAN_MAX)) span = 6'(SPAN_MAX);
    else span = 6'(count_high - count_low);

    // segment between the taps where the window length falls
    below = 16'sd8 * (16'(WINDOW) - $signed({5'b00000, count_low}));
    segment = 3'd0;
    for (int k = 1; k < 8; k++) begin
      if ($signed({10'd0, span}) * 16'(k) <= below) segment = 3'(k);
    end
  end

  gain_table table_lookup (.segment(segment), .slope(slope));

  // nearest trim, the lower code on a tie
  always_comb begin
    product = 16'(span) * 16'(slope);
    code = 4'd0;
    best_error = 21'h1fffff;
    for (int c = 0; c < 16; c++) begin
      scaled = 21'(c + 5) * 21'(product);
      error = (scaled > 21'(TARGET)) ? scaled - 21'(TARGET) : 21'(TARGET) - scaled;
      if (error < best_error) begin
        best_error = error;
        code = 4'(c);
      end
    end
  end

endmodule
