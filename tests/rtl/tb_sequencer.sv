`timescale 1ps/1ps

module tb_sequencer;

  localparam int PERIOD = 8000;
  localparam real F_REF = 125.0e6;

  logic        clk_ref = 1'b0;
  logic        refwin = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst = 1'b0;
  logic [2:0]  reg_addr = 3'd3;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        en, hold, hold_hi, lock, cal_fail;
  logic [3:0]  band, icp_trim, n;
  logic [1:0]  a;
  logic        ref_running = 1'b1;

  // oscillator: f = f_base + band x band_step + kvco (v - 0.35), vctrl within 0.3 to 0.9 V
  real         f_base = 3.0e9;
  real         band_step = 40.0e6;
  real         kvco = 150.0e6;
  real         target;
  real         division = 26.0;
  real         vctrl;
  integer      lag = 1000;
  logic        phase_locked;

  integer      nint_word = 26;
  integer      frac_word = 0;
  integer      errors = 0;
  integer      cycle = 0;
  integer      closes = 0;
  integer      searches = 0;
  integer      lock_cycle = -1;
  string       name;
  logic        hold_before = 1'b1;

  bendiv_ctrl dut (
    .clk_ref(clk_ref), .rst(rst), .fdiv(fdiv), .refwin(refwin), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .en(en), .band(band),
    .icp_trim(icp_trim), .hold(hold), .hold_hi(hold_hi), .n(n), .a(a), .lock(lock),
    .cal_fail(cal_fail)
  );

  function automatic real frequency(input integer code, input real voltage);
    return f_base + code * band_step + kvco * (voltage - 0.35);
  endfunction

  // reference and refwin from a time base that keeps going when the reference stops
  logic tick = 1'b0;

  always #(PERIOD / 2) tick = ~tick;

  always @(posedge tick) begin
    if (ref_running) begin
      clk_ref <= 1'b1;
      clk_ref <= #(PERIOD / 2) 1'b0;
      refwin <= #3000 1'b1;
      refwin <= #(3000 + PERIOD / 2) 1'b0;
    end
  end

  // loop: held at a tap, or closed, where it locks if the band reaches the target and
  // otherwise runs at the rail nearer to it
  always @(posedge clk_ref) begin
    cycle = cycle + 1;
    division = nint_word + frac_word / 65536.0;
    target = F_REF * division;
    if (hold) begin
      vctrl = hold_hi ? 0.80 : 0.35;
      phase_locked = 1'b0;
    end else if (target < frequency(band, 0.3)) begin
      vctrl = 0.3;
      phase_locked = 1'b0;
    end else if (target > frequency(band, 0.9)) begin
      vctrl = 0.9;
      phase_locked = 1'b0;
    end else begin
      vctrl = 0.35 + (target - frequency(band, 0.35)) / kvco;
      phase_locked = 1'b1;
    end
  end

  always begin
    if (en !== 1'b1) begin
      fdiv = 1'b0;
      @(en);
    end else if (phase_locked) begin
      @(posedge tick);
      #(lag) fdiv = 1'b1;
      #4000 fdiv = 1'b0;
    end else begin
      fdiv = 1'b1;
      #(0.5e12 * division / frequency(band, vctrl));
      fdiv = 1'b0;
      #(0.5e12 * division / frequency(band, vctrl));
    end
  end

  // what the sequencer does, cycle by cycle
  always @(posedge clk_ref) begin
    if (hold_before && !hold) closes = closes + 1;
    hold_before = hold;
    if (dut.control.state == dut.control.SEARCH_START) searches = searches + 1;
    if (lock && lock_cycle < 0) lock_cycle = cycle;
    if (dut.control.state == dut.control.SEARCH_END)
      $display("trial %0d %0d", band, dut.control.count);
    if (dut.control.state == dut.control.TRIM && dut.control.timer == 0)
      $display("counts %0d %0d", dut.control.count, dut.control.count_high);
  end

  task automatic write(input logic [2:0] address, input logic [15:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = 3'd3;
    if (address == 3'd1) nint_word = value;
    if (address == 3'd2) frac_word = value;
  endtask

  task automatic cycles(input integer count);
    repeat (count) @(posedge clk_ref);
  endtask

  task automatic check(input string what, input logic condition);
    if (!condition) begin
      $display("FAIL %s: band %0d icp_trim %0d lock %b cal_fail %b closes %0d cycle %0d", what,
               band, icp_trim, lock, cal_fail, closes, cycle);
      errors = errors + 1;
    end else begin
      $display("pass %s", what);
    end
  endtask

  task automatic wait_lock(input integer limit);
    integer start;
    start = cycle;
    while (!lock && !cal_fail && cycle - start < limit) cycles(1);
  endtask

  task automatic start(input logic [15:0] ctrl);
    write(3'd1, 16'(nint_word));
    write(3'd2, 16'(frac_word));
    cycle = 0;
    lock_cycle = -1;
    write(3'd0, ctrl);
  endtask

  task automatic report();
    $display("result band %0d icp_trim %0d lock %b cal_fail %b closes %0d searches %0d lock_cycle %0d",
             band, icp_trim, lock, cal_fail, closes, searches, lock_cycle);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
    if (!$value$plusargs("nint=%d", nint_word)) nint_word = 26;
    if (!$value$plusargs("frac=%d", frac_word)) frac_word = 0;
    void'($value$plusargs("base=%f", f_base));
    void'($value$plusargs("step=%f", band_step));
    void'($value$plusargs("kvco=%f", kvco));
    void'($value$plusargs("lag=%d", lag));
    #1000 rst = 1'b1;
    cycles(4);
    rst = 1'b0;
    cycles(4);

    if (name == "reachable" || name == "no_gain_cal") begin
      start(name == "reachable" ? 16'h0081 : 16'h0001);
      wait_lock(8000);
      report();
      check("locked", lock === 1'b1 && cal_fail === 1'b0);
      check("one close", closes == 1);
      if (name == "no_gain_cal") check("nominal trim", icp_trim == 4'd5);
      cycles(2000);
      check("lock held", lock === 1'b1 && dut.control.state == dut.control.LOCKED);
      check("status reads lock and band", reg_rdata[0] == 1'b1 && reg_rdata[7:4] == band
            && reg_rdata[11:8] == icp_trim && reg_rdata[2] == 1'b0);
    end else if (name == "above" || name == "below" || name == "override_out_of_reach"
               || name == "timeout") begin
      start(name == "override_out_of_reach" ? 16'h0085 | (16'(4'd3) << 3) : 16'h0081);
      wait_lock(20000);
      report();
      check("cal_fail after three attempts", cal_fail === 1'b1 && lock === 1'b0 && closes == 3);
      if (name == "above") check("top band", band == 4'd15);
      if (name == "below") check("bottom band", band == 4'd0);
      if (name == "override_out_of_reach") check("override kept", band == 4'd3);
      check("status reads cal_fail", reg_rdata[2] == 1'b1 && reg_rdata[0] == 1'b0);
      cycles(3000);
      check("stays failed", cal_fail === 1'b1 && lock === 1'b0 && closes == 3);
      searches = 0;
      write(3'd0, 16'h0083);
      cycles(300);
      check("restart clears cal_fail and searches", cal_fail === 1'b0 && searches == 1);
    end else if (name == "slip_step") begin
      start(16'h0081);
      wait_lock(12000);
      report();
      check("locked after a band step", lock === 1'b1 && cal_fail === 1'b0 && closes == 2);
    end else if (name == "word_step") begin
      start(16'h0081);
      wait_lock(8000);
      check("locked", lock === 1'b1);
      cycles(1500);
      searches = 0;
      closes = 0;
      // a small step that the band reaches
      frac_word = frac_word + 655;
      write(3'd2, 16'(frac_word));
      cycles(40);
      check("word reached the modulator", dut.frac_div == 16'(frac_word)
            && dut.nint_div == 5'(nint_word));
      cycles(3000);
      report();
      check("small step keeps lock without a search", lock === 1'b1 && searches == 0
            && closes == 0);
      // a step out of the band's reach
      write(3'd1, 16'(nint_word + 1));
      wait_lock(100);
      cycles(50);
      check("large step loses lock", lock === 1'b0);
      wait_lock(12000);
      report();
      check("relocked after a new search", lock === 1'b1 && searches == 1 && cal_fail === 1'b0);
    end else if (name == "restart") begin
      start(16'h0081);
      wait_lock(8000);
      check("locked", lock === 1'b1);
      searches = 0;
      write(3'd0, 16'h0083);
      cycles(300);
      check("restart searches again", lock === 1'b0 && searches == 1);
      wait_lock(8000);
      check("locked again", lock === 1'b1);
      write(3'd0, 16'h0080);
      cycles(4);
      check("disable", lock === 1'b0 && en === 1'b0 && hold === 1'b1);
    end else if (name == "stopped_reference") begin
      start(16'h0081);
      wait_lock(8000);
      check("locked", lock === 1'b1);
      ref_running = 1'b0;
      #100000;
      check("stopped reference clears lock", lock === 1'b0);
      ref_running = 1'b1;
      cycles(20);
      check("lock low when the reference returns", lock === 1'b0);
    end else begin
      $fatal(1, "unknown case %s", name);
    end

    $display("tb_sequencer %s errors = %0d", name, errors);
    $finish;
  end

endmodule
