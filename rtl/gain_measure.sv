module gain_measure (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [10:0] count_low,
  input  logic [10:0] count_high,
  output logic [3:0]  code,
  output logic        done
);

  localparam int WINDOW = 512;
  localparam int SPAN_MAX = 63;

  // (5 + code) x span x slope at Icp x Kvco = 50 uA x 150 MHz/V and N.f = 26.6, with the
  // taps 0.45 V apart and the slope in units of 1/256
  localparam logic [20:0] TARGET = 21'd26609;

  logic [5:0]  span;
  logic [2:0]  segment;
  logic [9:0]  slope;
  logic signed [15:0] below;
  logic [15:0] product;
  logic [20:0] scaled;
  logic [20:0] error;
  logic [20:0] best_error;
  logic [4:0]  multiple;
  logic        busy;

  // span between the taps and the eighth of it where the window length falls
  always_comb begin
    if (count_high <= count_low) span = 6'd0;
    else if (count_high - count_low > 11'(SPAN_MAX)) span = 6'(SPAN_MAX);
    else span = 6'(count_high - count_low);

    below = 16'sd8 * (16'(WINDOW) - $signed({5'b00000, count_low}));
    segment = 3'd0;
    for (int k = 1; k < 8; k++) begin
      if ($signed({10'd0, span}) * 16'(k) <= below) segment = 3'(k);
    end
  end

  gain_table table_lookup (.segment(segment), .slope(slope));

  assign error = (scaled > TARGET) ? scaled - TARGET : TARGET - scaled;

  // The product is stepped through its multiples 0 to 20 by addition, one a cycle, and
  // multiples 5 to 20 are the codes 0 to 15. The lower code is kept on a tie.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      product    <= '0;
      scaled     <= '0;
      best_error <= '1;
      multiple   <= '0;
      code       <= 4'd5;
      busy       <= 1'b0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        product    <= 16'(span) * 16'(slope);
        scaled     <= '0;
        best_error <= '1;
        multiple   <= '0;
        busy       <= 1'b1;
      end else if (busy) begin
        if (multiple >= 5'd5 && error < best_error) begin
          best_error <= error;
          code       <= 4'(multiple - 5'd5);
        end
        scaled   <= scaled + 21'(product);
        multiple <= multiple + 5'd1;
        if (multiple == 5'd20) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
