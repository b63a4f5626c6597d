module ref_watchdog (
  input  logic clk_ref,
  input  logic rst_ref,
  input  logic clk_div,
  input  logic rst_div,
  output logic stopped
);

  logic       toggle_ref;
  logic       toggle_div;
  logic       previous_div;
  logic [1:0] quiet;

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) toggle_ref <= 1'b0;
    else toggle_ref <= ~toggle_ref;
  end

  synchroniser #(.WIDTH(1)) toggle_crossing (
    .clk(clk_div), .rst(rst_div), .d(toggle_ref), .q(toggle_div)
  );

  // four fdiv cycles without a reference toggle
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
      end else if (quiet == 2'd3) begin
        stopped <= 1'b1;
      end else begin
        quiet <= quiet + 2'd1;
      end
    end
  end

endmodule
