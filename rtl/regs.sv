module regs (
  input  logic        clk,
  input  logic        rst,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic        lock,
  input  logic        searching,
  input  logic        cal_fail,
  input  logic [3:0]  band,
  input  logic [3:0]  icp_trim,
  output logic        enable,
  output logic        restart,
  output logic        band_override_en,
  output logic [3:0]  band_override,
  output logic        loop_gain_cal_en,
  output logic [4:0]  nint,
  output logic [15:0] frac,
  output logic        word_written
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] NINT = 3'd1;
  localparam logic [2:0] FRAC = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;

  localparam logic [15:0] NINT_LOW = 16'd23;
  localparam logic [15:0] NINT_HIGH = 16'd30;

  logic bad_write;
  logic accepted;
  logic upper_clear;

  assign upper_clear = (reg_wdata >> 8) == 16'd0;

  always_comb begin
    case (reg_addr)
      CTRL:    accepted = upper_clear;
      NINT:    accepted = (reg_wdata >= NINT_LOW) && (reg_wdata <= NINT_HIGH);
      FRAC:    accepted = 1'b1;
      default: accepted = 1'b0;
    endcase
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      enable           <= 1'b0;
      restart          <= 1'b0;
      band_override_en <= 1'b0;
      band_override    <= 4'd8;
      loop_gain_cal_en <= 1'b1;
      nint             <= 5'd26;
      frac             <= 16'd0;
      word_written     <= 1'b0;
      bad_write        <= 1'b0;
    end else begin
      restart      <= 1'b0;
      word_written <= 1'b0;

      if (reg_we) begin
        bad_write <= ~accepted;
        if (accepted) begin
          case (reg_addr)
            CTRL: begin
              enable           <= reg_wdata[0];
              restart          <= reg_wdata[1];
              band_override_en <= reg_wdata[2];
              band_override    <= reg_wdata[6:3];
              loop_gain_cal_en <= reg_wdata[7];
            end
            NINT: nint <= reg_wdata[4:0];
            FRAC: begin
              frac         <= reg_wdata;
              word_written <= 1'b1;
            end
            default: ;
          endcase
        end
      end
    end
  end

  // read back; restart reads as 0 because it only lasts one cycle
  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {8'd0, loop_gain_cal_en, band_override, band_override_en, 1'b0, enable};
      NINT:    reg_rdata = {11'd0, nint};
      FRAC:    reg_rdata = frac;
      STATUS:  reg_rdata = {4'd0, icp_trim, band, bad_write, cal_fail, searching, lock};
      default: reg_rdata = 16'd0;
    endcase
  end

endmodule
