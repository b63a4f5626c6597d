module gain_measure (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [14:0] count_low,
  input  logic [14:0] count_high,
  output logic [3:0]  code,
  output logic        done
);

  localparam logic [14:0] WINDOW = 15'd2048;
  localparam int SPAN_MAX = 255;

  // (5 + code) x span x slope at Icp x Kvco = 50 uA x 150 MHz/V and N.f = 26.6, with the
  // taps 0.45 V apart, the slope in units of 1/256 and the span counted over WINDOW cycles
  localparam logic [22:0] TARGET = 23'd106434;

  typedef enum logic [2:0] {
    READY,
    DIVIDE,
    SLOPE,
    LOAD,
    STEP
  } phase_t;

  phase_t      phase;
  logic [7:0]  span;
  logic [7:0]  span_held;
  logic [14:0] below;
  logic        none;
  logic        full;
  logic [7:0]  remainder;
  logic [8:0]  shifted;
  logic [7:0]  quotient;
  logic [2:0]  steps;
  logic [8:0]  position;
  logic [7:0]  offset;
  logic [2:0]  lower;
  logic [2:0]  upper;
  logic [4:0]  fraction;
  logic [9:0]  slope_lower;
  logic [9:0]  slope_upper;
  logic signed [15:0] slope_change;
  logic [9:0]  slope;
  logic [9:0]  slope_held;
  logic [17:0] product;
  logic [22:0] scaled;
  logic [22:0] error;
  logic [22:0] best_error;
  logic [4:0]  multiple;

  // span between the taps and the part of it below the window length
  always_comb begin
    if (count_high <= count_low) span = 8'd0;
    else if (count_high - count_low > 15'(SPAN_MAX)) span = 8'(SPAN_MAX);
    else span = 8'(count_high - count_low);

    if (count_low >= WINDOW) below = '0;
    else below = WINDOW - count_low;
  end

  // lock point in 256ths of the span, and the slope between the two nearest segment centres
  assign position = none ? 9'd0 : full ? 9'd256 : {1'b0, quotient};

  always_comb begin
    offset = 8'(position - 9'd16);
    if (position <= 9'd16) begin
      lower    = 3'd0;
      fraction = 5'd0;
    end else if (position >= 9'd240) begin
      lower    = 3'd7;
      fraction = 5'd0;
    end else begin
      lower    = offset[7:5];
      fraction = offset[4:0];
    end
    upper = (lower == 3'd7) ? 3'd7 : lower + 3'd1;
  end

  gain_table lower_lookup (.segment(lower), .slope(slope_lower));
  gain_table upper_lookup (.segment(upper), .slope(slope_upper));

  always_comb begin
    slope_change = ($signed({6'd0, slope_upper}) - $signed({6'd0, slope_lower}))
                   * $signed({11'd0, fraction});
    slope = 10'($signed({6'd0, slope_lower}) + (slope_change >>> 5));
  end

  assign shifted = {remainder, 1'b0};
  assign error = (scaled > TARGET) ? scaled - TARGET : TARGET - scaled;

  // The quotient takes one bit a cycle. The product is then stepped through its multiples
  // 0 to 20 by addition, and multiples 5 to 20 are the codes 0 to 15. The lower code is
  // kept on a tie. The span is held from the start and the slope is registered a cycle ahead
  // of the product, because the subtraction, the table, the interpolation and the
  // multiplication together take more than a reference cycle at the slow corner.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      phase      <= READY;
      none       <= 1'b0;
      full       <= 1'b0;
      remainder  <= '0;
      quotient   <= '0;
      steps      <= '0;
      span_held  <= '0;
      slope_held <= '0;
      product    <= '0;
      scaled     <= '0;
      best_error <= '1;
      multiple   <= '0;
      code       <= 4'd5;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        none      <= (count_low >= WINDOW);
        full      <= (count_low < WINDOW) && (below >= 15'(span));
        remainder <= (below < 15'(span)) ? below[7:0] : 8'd0;
        span_held <= span;
        quotient  <= '0;
        steps     <= '0;
        phase     <= DIVIDE;
      end else begin
        case (phase)
          DIVIDE: begin
            if (shifted >= {1'b0, span_held}) begin
              remainder <= 8'(shifted - {1'b0, span_held});
              quotient  <= {quotient[6:0], 1'b1};
            end else begin
              remainder <= shifted[7:0];
              quotient  <= {quotient[6:0], 1'b0};
            end
            steps <= steps + 3'd1;
            if (steps == 3'd7) phase <= SLOPE;
          end

          SLOPE: begin
            slope_held <= slope;
            phase      <= LOAD;
          end

          LOAD: begin
            product    <= 18'(span_held) * 18'(slope_held);
            scaled     <= '0;
            best_error <= '1;
            multiple   <= '0;
            phase      <= STEP;
          end

          STEP: begin
            if (multiple >= 5'd5 && error < best_error) begin
              best_error <= error;
              code       <= 4'(multiple - 5'd5);
            end
            scaled   <= scaled + 23'(product);
            multiple <= multiple + 5'd1;
            if (multiple == 5'd20) begin
              phase <= READY;
              done  <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
