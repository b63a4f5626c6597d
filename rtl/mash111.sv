module mash111 (
  input  logic        clk_div,
  input  logic        rst,
  input  logic [4:0]  nint,
  input  logic [15:0] frac,
  output logic [3:0]  n,
  output logic [1:0]  a
);

  localparam int W = 17;

  logic        run;
  logic [W-1:0] sum1, sum2, sum3;
  logic        carry1, carry2, carry3;
  logic        carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2;
  logic [W:0]  next1, next2, next3;
  logic signed [5:0] shaped;
  logic [5:0]  modulus;

  // release reset in the divider clock domain
  synchroniser #(.WIDTH(1), .RESET_VALUE(1'b0)) reset_release (
    .clk(clk_div), .rst(rst), .d(1'b1), .q(run)
  );

  // accumulators
  // The fraction enters one bit up with the bottom bit tied high, so the
  // first stage always sees an odd word and never falls into a short cycle.
  // Each stage adds the previous stage's registered sum to keep the adder
  // chain one stage deep.
  always_comb begin
    next1 = {1'b0, sum1} + {1'b0, frac, 1'b1};
    next2 = {1'b0, sum2} + {1'b0, sum1};
    next3 = {1'b0, sum3} + {1'b0, sum2};
  end

  always_ff @(posedge clk_div or negedge run) begin
    if (!run) begin
      sum1 <= '0;
      sum2 <= '0;
      sum3 <= '0;
      carry1 <= 1'b0;
      carry2 <= 1'b0;
      carry3 <= 1'b0;
      carry1_d1 <= 1'b0;
      carry1_d2 <= 1'b0;
      carry2_d1 <= 1'b0;
      carry2_d2 <= 1'b0;
      carry3_d1 <= 1'b0;
      carry3_d2 <= 1'b0;
    end else begin
      sum1 <= next1[W-1:0];
      sum2 <= next2[W-1:0];
      sum3 <= next3[W-1:0];
      carry1 <= next1[W];
      carry2 <= next2[W];
      carry3 <= next3[W];
      carry1_d1 <= carry1;
      carry1_d2 <= carry1_d1;
      carry2_d1 <= carry2;
      carry2_d2 <= carry2_d1;
      carry3_d1 <= carry3;
      carry3_d2 <= carry3_d1;
    end
  end

  // error cancellation, -3 to +4
  always_comb begin
    shaped = $signed({5'b0, carry1_d2})
           + $signed({5'b0, carry2_d1}) - $signed({5'b0, carry2_d2})
           + $signed({5'b0, carry3}) - $signed({4'b0, carry3_d1, 1'b0})
           + $signed({5'b0, carry3_d2});
    modulus = {1'b0, nint} + shaped;
  end

  // registered outputs, M = 26 in reset
  always_ff @(posedge clk_div or negedge run) begin
    if (!run) begin
      n <= 4'd6;
      a <= 2'd2;
    end else begin
      n <= modulus[5:2];
      a <= modulus[1:0];
    end
  end

endmodule
