module fdiv_count (
  input  logic       clk_ref,
  input  logic       rst_ref,
  input  logic       clk_div,
  input  logic       rst_div,
  output logic [2:0] edges,
  output logic       stopped
);

  logic [7:0] count_div;
  logic [7:0] gray_div;
  logic [7:0] gray_ref;
  logic [7:0] binary_ref;
  logic [7:0] previous_ref;
  logic [7:0] step;
  logic [1:0] quiet;

  // divider side
  always_ff @(posedge clk_div or posedge rst_div) begin
    if (rst_div) begin
      count_div <= '0;
      gray_div  <= '0;
    end else begin
      count_div <= count_div + 8'd1;
      gray_div  <= (count_div + 8'd1) ^ ((count_div + 8'd1) >> 1);
    end
  end

  // Only one bit of the Gray count moves per fdiv edge, and fdiv edges are at least
  // 5 ns apart, so the reference side reads either the old or the new count.
  synchroniser #(.WIDTH(8)) gray_crossing (
    .clk(clk_ref), .rst(rst_ref), .d(gray_div), .q(gray_ref)
  );

  always_comb begin
    for (int i = 0; i < 8; i++) binary_ref[i] = ^(gray_ref >> i);
    step = binary_ref - previous_ref;
  end

  // edges per reference cycle, and the stopped-fdiv watchdog
  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      previous_ref <= '0;
      edges        <= '0;
      quiet        <= '0;
      stopped      <= 1'b0;
    end else begin
      previous_ref <= binary_ref;
      edges        <= (step > 8'd7) ? 3'd7 : step[2:0];
      if (step != 8'd0) begin
        quiet   <= '0;
        stopped <= 1'b0;
      end else if (quiet == 2'd3) begin
        stopped <= 1'b1;
      end else begin
        quiet <= quiet + 2'd1;
      end
    end
  end

endmodule
