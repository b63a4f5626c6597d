module word_handshake (
  input  logic        clk_ref,
  input  logic        rst_ref,
  input  logic        clk_div,
  input  logic        rst_div,
  input  logic [4:0]  nint,
  input  logic [15:0] frac,
  input  logic        written,
  output logic        arrived,
  output logic [4:0]  nint_div,
  output logic [15:0] frac_div
);

  localparam logic [20:0] WORD_RESET = {5'd26, 16'd0};

  logic [20:0] word_ref;
  logic [20:0] word_crossed;
  logic        pending;
  logic        loaded;
  logic        request;
  logic        acknowledge_ref;
  logic        acknowledge_previous;
  logic        request_div;
  logic        seen_div;

  // reference side
  // The request toggles one cycle after the word is loaded, so the word has settled in its
  // own synchroniser before any fdiv edge can see the new request.
  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      word_ref <= WORD_RESET;
      pending  <= 1'b0;
      loaded   <= 1'b0;
      request  <= 1'b0;
    end else begin
      if (written) pending <= 1'b1;

      if (loaded) begin
        request <= ~request;
        loaded  <= 1'b0;
      end else if ((pending || written) && request == acknowledge_ref) begin
        word_ref <= {nint, frac};
        pending  <= 1'b0;
        loaded   <= 1'b1;
      end
    end
  end

  synchroniser #(.WIDTH(1)) acknowledge_crossing (
    .clk(clk_ref), .rst(rst_ref), .d(seen_div), .q(acknowledge_ref)
  );

  // the returning acknowledge marks the word as in use by the modulator
  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      acknowledge_previous <= 1'b0;
      arrived              <= 1'b0;
    end else begin
      acknowledge_previous <= acknowledge_ref;
      arrived              <= acknowledge_ref != acknowledge_previous;
    end
  end

  // divider side
  synchroniser #(.WIDTH(1)) request_crossing (
    .clk(clk_div), .rst(rst_div), .d(request), .q(request_div)
  );

  synchroniser #(.WIDTH(21), .RESET_VALUE(WORD_RESET)) word_crossing (
    .clk(clk_div), .rst(rst_div), .d(word_ref), .q(word_crossed)
  );

  always_ff @(posedge clk_div or posedge rst_div) begin
    if (rst_div) begin
      seen_div <= 1'b0;
      nint_div <= WORD_RESET[20:16];
      frac_div <= WORD_RESET[15:0];
    end else if (request_div != seen_div) begin
      seen_div <= request_div;
      nint_div <= word_crossed[20:16];
      frac_div <= word_crossed[15:0];
    end
  end

endmodule
