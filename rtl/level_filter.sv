module level_filter #(
  parameter int CYCLES = 16
) (
  input  logic clk,
  input  logic rst,
  input  logic d,
  output logic q
);

  localparam int WIDTH = $clog2(CYCLES);

  logic             synced;
  logic [WIDTH-1:0] run;

  synchroniser #(.WIDTH(1)) crossing (
    .clk(clk), .rst(rst), .d(d), .q(synced)
  );

  // the output follows a new level only once it has held for CYCLES samples in a row
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      run <= '0;
      q   <= 1'b0;
    end else if (synced == q) begin
      run <= '0;
    end else if (run == WIDTH'(CYCLES - 1)) begin
      run <= '0;
      q   <= synced;
    end else begin
      run <= run + WIDTH'(1);
    end
  end

endmodule
