module gain_table (
  input  logic [2:0] segment,
  output logic [9:0] slope
);

  always_comb begin
    case (segment)
      3'd0:    slope = 10'd256;
      3'd1:    slope = 10'd256;
      3'd2:    slope = 10'd256;
      3'd3:    slope = 10'd256;
      3'd4:    slope = 10'd256;
      3'd5:    slope = 10'd256;
      3'd6:    slope = 10'd256;
      default: slope = 10'd256;
    endcase
  end

endmodule
