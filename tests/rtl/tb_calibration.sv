`timescale 1ns/1ps

module tb_calibration;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        search_start = 1'b0;
  logic        decide = 1'b0;
  logic [14:0] count = '0;
  logic [3:0]  band;
  logic        last;
  logic        trim_start = 1'b0;
  logic [14:0] count_low = '0;
  logic [14:0] count_high = '0;
  logic [3:0]  code;
  logic        done;
  integer      file, status, kind, counts [0:15], low, high, cycles;
  string       path, word;

  band_search search (
    .clk(clk), .rst(rst), .start(search_start), .decide(decide), .count(count), .band(band),
    .last(last)
  );

  gain_measure gain (
    .clk(clk), .rst(rst), .start(trim_start), .count_low(count_low), .count_high(count_high),
    .code(code), .done(done)
  );

  always #4 clk = ~clk;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    repeat (2) @(negedge clk);
    rst = 1'b0;

    while (!$feof(file)) begin
      status = $fscanf(file, "%s", word);
      if (status != 1) break;
      if (word == "search") begin
        for (int band_index = 0; band_index < 16; band_index++)
          status = $fscanf(file, "%d", counts[band_index]);
        @(negedge clk) search_start = 1'b1;
        @(negedge clk) search_start = 1'b0;
        for (int step = 0; step < 4; step++) begin
          count = 15'(counts[band]);
          $write("trial %0d %0d ", band, count);
          @(negedge clk) decide = 1'b1;
          @(negedge clk) decide = 1'b0;
        end
        $display("band %0d", band);
      end else if (word == "trim") begin
        status = $fscanf(file, "%d %d", low, high);
        count_low = 15'(low);
        count_high = 15'(high);
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        cycles = 0;
        while (!done && cycles < 100) begin
          @(negedge clk);
          cycles = cycles + 1;
        end
        if (!done) $fatal(1, "trim did not finish");
        $display("code %0d %0d %0d position %0d slope %0d", low, high, code, gain.position, gain.slope);
      end else begin
        $fatal(1, "unknown case %s", word);
      end
    end
    $display("end of cases");
    $finish;
  end

endmodule
