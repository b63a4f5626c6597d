`timescale 1ps/1ps

module tb_lock_detect;

  localparam int PERIOD = 8000;

  logic        rst = 1'b1;
  logic        tick = 1'b0;
  logic        clk_ref = 1'b0;
  logic        refwin = 1'b0;
  logic        fdiv = 1'b0;
  logic        ref_running = 1'b1;
  logic        fdiv_running = 1'b1;
  integer      fdiv_delay = 1000;
  integer      skip = 0;
  integer      extra = 0;
  logic        run = 1'b0;
  logic        confirmed = 1'b0;
  logic        outside = 1'b0;
  logic        rst_ref, rst_div, fdiv_stopped, ref_stopped_div, ref_stopped_ref;
  logic        detected, slip, lock;
  logic [2:0]  edges;
  logic signed [9:0] difference;
  integer      errors = 0;
  integer      cycle = 0;

  synchroniser #(.WIDTH(1), .RESET_VALUE(1'b1)) reference_reset (
    .clk(clk_ref), .rst(rst), .d(1'b0), .q(rst_ref)
  );
  synchroniser #(.WIDTH(1), .RESET_VALUE(1'b1)) divider_reset (
    .clk(fdiv), .rst(rst), .d(1'b0), .q(rst_div)
  );
  fdiv_count counter (
    .clk_ref(clk_ref), .rst_ref(rst_ref), .clk_div(fdiv), .rst_div(rst_div), .edges(edges),
    .stopped(fdiv_stopped)
  );
  ref_watchdog watchdog (
    .clk_ref(clk_ref), .rst_ref(rst_ref), .clk_div(fdiv), .rst_div(rst_div),
    .stopped(ref_stopped_div)
  );
  synchroniser #(.WIDTH(1)) stopped_crossing (
    .clk(clk_ref), .rst(rst_ref), .d(ref_stopped_div), .q(ref_stopped_ref)
  );
  lock_detect dut (
    .clk_ref(clk_ref), .rst_ref(rst_ref), .refwin(refwin), .fdiv(fdiv), .run(run),
    .edges(edges), .fdiv_stopped(fdiv_stopped), .ref_stopped(ref_stopped_ref),
    .ref_stopped_div(ref_stopped_div), .confirmed(confirmed), .outside(outside), .lock(detected),
    .slip(slip), .difference(difference)
  );
  assign lock = detected & ~ref_stopped_div;

  // one time base; the reference, refwin and fdiv are taken from it and can stop on their own
  always #(PERIOD / 2) tick = ~tick;

  always @(posedge tick) begin
    cycle = cycle + 1;
    if (ref_running) begin
      clk_ref <= 1'b1;
      clk_ref <= #(PERIOD / 2) 1'b0;
      refwin <= #3000 1'b1;
      refwin <= #(3000 + PERIOD / 2) 1'b0;
    end
    if (fdiv_running) begin
      if (skip > 0) begin
        skip = skip - 1;
      end else begin
        fdiv <= #(fdiv_delay) 1'b1;
        fdiv <= #(fdiv_delay + 4000) 1'b0;
      end
      // a short extra pulse clear of both sampling edges
      if (extra > 0) begin
        extra = extra - 1;
        fdiv <= #5500 1'b1;
        fdiv <= #6500 1'b0;
      end
    end
  end

  task automatic expect_lock(input string name, input logic want);
    if (lock !== want) begin
      $display("FAIL %s: lock %b at cycle %0d, difference %0d", name, lock, cycle, difference);
      errors = errors + 1;
    end else begin
      $display("pass %s", name);
    end
  endtask

  task automatic cycles(input integer count);
    repeat (count) @(posedge tick);
  endtask

  task automatic close_loop(input string name);
    integer start;
    run = 1'b0;
    cycles(4);
    run = 1'b1;
    start = cycle;
    while (!lock && cycle - start < 2000) cycles(1);
    if (!lock || cycle - start < 512 || cycle - start > 520) begin
      $display("FAIL %s: lock after %0d cycles", name, cycle - start);
      errors = errors + 1;
    end else begin
      $display("pass %s: lock after %0d cycles", name, cycle - start);
    end
  endtask

  initial begin
    cycles(4);
    rst = 1'b0;
    cycles(8);

    close_loop("lock from the release");
    cycles(300);
    expect_lock("lock held", 1'b1);

    // edge at 2.2 ns and at 0.3 ns, still inside the window
    fdiv_delay = 2200;
    cycles(40);
    fdiv_delay = 300;
    cycles(40);
    expect_lock("edge anywhere in the window", 1'b1);
    fdiv_delay = 1000;

    // one late edge
    fdiv_delay = 3500;
    cycles(1);
    fdiv_delay = 1000;
    cycles(10);
    expect_lock("single window miss tolerated", 1'b1);

    // late edges from now on, count unchanged
    fdiv_delay = 3500;
    cycles(7);
    expect_lock("window misses drop lock", 1'b0);
    if (slip !== 1'b0) begin
      $display("FAIL window misses: slip %b, difference %0d", slip, difference);
      errors = errors + 1;
    end
    fdiv_delay = 1000;

    // once confirmed, only the count and the monitor judge lock
    close_loop("lock before confirmation");
    confirmed = 1'b1;
    fdiv_delay = 3500;
    cycles(40);
    expect_lock("window misses ignored once confirmed", 1'b1);
    fdiv_delay = 1000;
    outside = 1'b1;
    cycles(2);
    expect_lock("monitor drops lock", 1'b0);
    cycles(600);
    expect_lock("no lock while the monitor is set", 1'b0);
    outside = 1'b0;
    confirmed = 1'b0;

    // extra fdiv edges, the window kept
    close_loop("lock again");
    cycles(50);
    extra = 2;
    cycles(8);
    expect_lock("difference of -2 keeps lock", 1'b1);
    extra = 1;
    cycles(8);
    expect_lock("difference of -3 drops lock", 1'b0);
    if (slip !== 1'b1 || difference != -3) begin
      $display("FAIL excursion: slip %b, difference %0d", slip, difference);
      errors = errors + 1;
    end
    cycles(600);
    expect_lock("lock stays low with the count off", 1'b0);

    // missing fdiv edges read as a slow loop
    close_loop("lock with edges to lose");
    cycles(50);
    skip = 3;
    cycles(8);
    expect_lock("three lost edges drop lock", 1'b0);
    if (slip !== 1'b1 || difference != 3) begin
      $display("FAIL lost edges: slip %b, difference %0d", slip, difference);
      errors = errors + 1;
    end

    // reference stops, fdiv runs on
    close_loop("lock before the reference stops");
    ref_running = 1'b0;
    cycles(14);
    expect_lock("stopped reference clears lock", 1'b0);
    if (detected !== 1'b0) begin
      $display("FAIL stopped reference: the reference-side flag is still %b", detected);
      errors = errors + 1;
    end
    ref_running = 1'b1;
    cycles(20);
    expect_lock("lock stays low after the reference returns", 1'b0);

    // fdiv stops
    close_loop("lock before fdiv stops");
    fdiv_running = 1'b0;
    cycles(8);
    expect_lock("stopped fdiv clears lock", 1'b0);
    fdiv_running = 1'b1;

    $display("tb_lock_detect errors = %0d", errors);
    $finish;
  end

endmodule
