`timescale 1ns/1ps

module tb_regs;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        enable, restart, band_override_en, loop_gain_cal_en, word_written;
  logic [3:0]  band_override;
  logic [4:0]  nint;
  logic [15:0] frac;
  integer      errors = 0;
  integer      written_pulses = 0;
  integer      restart_pulses = 0;

  regs dut (
    .clk(clk), .rst(rst), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .lock(1'b1), .searching(1'b0), .cal_fail(1'b1), .band(4'd11),
    .icp_trim(4'd3), .enable(enable), .restart(restart), .band_override_en(band_override_en),
    .band_override(band_override), .loop_gain_cal_en(loop_gain_cal_en), .nint(nint),
    .frac(frac), .word_written(word_written)
  );

  always #4 clk = ~clk;

  always @(posedge clk) begin
    if (word_written) written_pulses = written_pulses + 1;
    if (restart) restart_pulses = restart_pulses + 1;
  end

  task automatic write(input logic [2:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    reg_wdata = 16'hdead;
    @(negedge clk);
  endtask

  task automatic read(input logic [2:0] address, output logic [15:0] value);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic check(input string name, input logic [15:0] got, input logic [15:0] want);
    if (got !== want) begin
      $display("FAIL %s: read %h, expected %h", name, got, want);
      errors = errors + 1;
    end else begin
      $display("pass %s", name);
    end
  endtask

  logic [15:0] value, ctrl_before, nint_before, frac_before;
  integer pulses_before;

  task automatic refused(input string name, input logic [2:0] address, input logic [15:0] data);
    read(3'd0, ctrl_before);
    read(3'd1, nint_before);
    read(3'd2, frac_before);
    pulses_before = written_pulses;
    write(address, data);
    read(3'd3, value);
    check({name, ": bad_write set"}, 16'(value[3]), 16'd1);
    read(3'd0, value);
    check({name, ": ctrl kept"}, value, ctrl_before);
    read(3'd1, value);
    check({name, ": nint kept"}, value, nint_before);
    read(3'd2, value);
    check({name, ": frac kept"}, value, frac_before);
    check({name, ": no word sent"}, 16'(written_pulses - pulses_before), 16'd0);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst = 1'b0;

    // reset values
    read(3'd0, value);
    check("ctrl after reset", value, 16'h00c0);
    read(3'd1, value);
    check("nint after reset", value, 16'd26);
    read(3'd2, value);
    check("frac after reset", value, 16'd0);
    read(3'd3, value);
    check("status fields", value, {4'd0, 4'd3, 4'd11, 1'b0, 1'b1, 1'b0, 1'b1});
    for (int address = 4; address < 8; address++) begin
      read(3'(address), value);
      check("reserved reads zero", value, 16'd0);
    end

    // accepted writes
    write(3'd0, 16'h00ad);
    read(3'd0, value);
    check("ctrl written, restart reads zero", value, 16'h00ad);
    check("enable", 16'(enable), 16'd1);
    check("band_override_en", 16'(band_override_en), 16'd1);
    check("band_override", 16'(band_override), 16'd5);
    check("loop_gain_cal_en", 16'(loop_gain_cal_en), 16'd1);
    check("restart pulses", 16'(restart_pulses), 16'd0);
    write(3'd0, 16'h0003);
    check("restart pulse", 16'(restart_pulses), 16'd1);
    check("restart lasts one cycle", 16'(restart), 16'd0);
    write(3'd1, 16'd23);
    read(3'd1, value);
    check("nint 23 accepted", value, 16'd23);
    write(3'd1, 16'd30);
    read(3'd1, value);
    check("nint 30 accepted", value, 16'd30);
    check("nint sends no word", 16'(written_pulses), 16'd0);
    write(3'd2, 16'hffff);
    read(3'd2, value);
    check("frac written", value, 16'hffff);
    check("frac sends the word", 16'(written_pulses), 16'd1);

    // refused writes
    refused("nint 22", 3'd1, 16'd22);
    refused("nint 31", 3'd1, 16'd31);
    refused("nint 0", 3'd1, 16'd0);
    refused("nint with a high bit", 3'd1, 16'h8018);
    refused("ctrl with a reserved bit", 3'd0, 16'h0101);
    refused("status", 3'd3, 16'h0000);
    refused("reserved 4", 3'd4, 16'h0001);
    refused("reserved 7", 3'd7, 16'hffff);

    // an accepted write clears bad_write
    write(3'd2, 16'd39322);
    read(3'd3, value);
    check("bad_write cleared", 16'(value[3]), 16'd0);

    $display("tb_regs errors = %0d", errors);
    $finish;
  end

endmodule
