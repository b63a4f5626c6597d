module ref_watchdog (
  input  logic clk_ref,
  input  logic rst_ref,
  input  logic clk_div,
  input  logic rst_div,
  output logic stopped
);

  logic [1:0] divider_ref;
  logic       toggle_div;
  logic       previous_div;
  logic [2:0] quiet;

  // The toggle runs at a quarter of the reference, so each level lasts 16 ns and is sampled at
  // least once by an fdiv of up to 11 ns. At half the reference, fdiv edges that jitter across
  // the reference edges read the same level for many cycles.
  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) divider_ref <= '0;
    else divider_ref <= divider_ref + 2'd1;
  end

  synchroniser #(.WIDTH(1)) toggle_crossing (
    .clk(clk_div), .rst(rst_div), .d(divider_ref[1]), .q(toggle_div)
  );

  // eight fdiv cycles without a change
  always_ff @(posedge clk_div or posedge rst_div) begin
    if (rst_div) begin
      previous_div <= 1'b0;
      quiet        <= '0;
      stopped      <= 1'b0;
    end else begin
      previous_div <= toggle_div;
      if (toggle_div != previous_div) begin
        quiet   <= '0;
        stopped <= 1'b0;
      end else if (quiet == 3'd7) begin
        stopped <= 1'b1;
      end else begin
        quiet <= quiet + 3'd1;
      end
    end
  end

endmodule
