module lock_detect (
  input  logic             clk_ref,
  input  logic             rst_ref,
  input  logic             refwin,
  input  logic             fdiv,
  input  logic             run,
  input  logic [2:0]       edges,
  input  logic             fdiv_stopped,
  input  logic             ref_stopped,
  input  logic             ref_stopped_div,
  input  logic             confirmed,
  input  logic             outside,
  output logic             lock,
  output logic             slip,
  output logic signed [9:0] difference
);

  localparam int STABLE_CYCLES = 256;
  localparam int WINDOW_CYCLES = 512;

  logic       early_ref;
  logic [1:0] early_delay;
  logic       late_win;
  logic       late_ref;
  logic       in_window;
  logic       missed;
  logic [8:0] stable_count;
  logic [9:0] window_count;
  logic signed [10:0] next_difference;
  logic       excursion;
  logic       lock_clear;

  // phase window samples
  // fdiv must read low at the reference edge and high at refwin. The refwin sample crosses
  // two more flops, so the reference sample is delayed by two cycles to pair them.
  synchroniser #(.WIDTH(1)) early_sample (
    .clk(clk_ref), .rst(rst_ref), .d(fdiv), .q(early_ref)
  );

  synchroniser #(.WIDTH(1)) late_sample (
    .clk(refwin), .rst(rst_ref), .d(fdiv), .q(late_win)
  );

  synchroniser #(.WIDTH(1)) late_crossing (
    .clk(clk_ref), .rst(rst_ref), .d(late_win), .q(late_ref)
  );

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) early_delay <= 2'b11;
    else early_delay <= {early_delay[0], early_ref};
  end

  assign in_window = ~early_delay[1] & late_ref;

  // running count of reference edges less fdiv edges
  assign next_difference = 11'(difference) + 11'sd1 - $signed({8'd0, edges});

  assign excursion = (next_difference > 11'sd2) || (next_difference < -11'sd2);

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      difference   <= '0;
      stable_count <= '0;
      window_count <= '0;
      missed       <= 1'b0;
    end else if (!run) begin
      difference   <= '0;
      stable_count <= '0;
      window_count <= '0;
      missed       <= 1'b0;
    end else begin
      if (next_difference > 11'sd511) difference <= 10'sd511;
      else if (next_difference < -11'sd511) difference <= -10'sd511;
      else difference <= 10'(next_difference);

      if (excursion) stable_count <= '0;
      else if (stable_count < 9'(STABLE_CYCLES)) stable_count <= stable_count + 9'd1;

      if (!in_window) window_count <= '0;
      else if (window_count < 10'(WINDOW_CYCLES)) window_count <= window_count + 10'd1;
      missed <= ~in_window;
    end
  end

  // lock flag
  // The divider-side stopped-reference flag clears the flop directly, because no reference
  // edge arrives to clear it. It is released while the synchronised copy still holds the
  // input low, so the release can never set the flop.
  assign lock_clear = rst_ref | ref_stopped_div;

  always_ff @(posedge clk_ref or posedge lock_clear) begin
    if (lock_clear) begin
      lock <= 1'b0;
    end else if (!run || excursion || fdiv_stopped || ref_stopped || outside) begin
      lock <= 1'b0;
    end else if (missed && !in_window && !confirmed) begin
      // Two misses in a row drop lock until it is confirmed. A single miss can be an fdiv
      // edge that lands on the sampling edge and resolves late.
      lock <= 1'b0;
    end else if (stable_count >= 9'(STABLE_CYCLES - 1) && window_count >= 10'(WINDOW_CYCLES - 1)
                 && in_window) begin
      lock <= 1'b1;
    end
  end

  assign slip = (difference > 10'sd2) || (difference < -10'sd2);

endmodule
