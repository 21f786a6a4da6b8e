`timescale 1ns/1ps

module trim_law
  import trim_table::*;
(
  input  logic [7:0] count_low,
  input  logic [7:0] count_mid,
  input  logic [7:0] count_high,
  output logic       fail,
  output logic       range_bit,
  output logic [4:0] trim
);

  localparam logic [7:0] TARGET = 8'd64;

  logic signed [9:0]         span;
  logic signed [10:0]        bend;
  logic signed [9:0]         offset;
  logic signed [D_WIDTH-1:0] span_wide;
  logic signed [D_WIDTH-1:0] bend_wide;
  logic signed [D_WIDTH-1:0] offset_wide;
  logic signed [D_WIDTH-1:0] discriminant;
  logic                      bracketed;
  logic                      table_fail;

  // quadratic through the three counts, D = (cH - cL)^2 - 8 (cH - 2 cM + cL)(cM - 64)
  assign span = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
  assign bend = $signed({3'b000, count_high}) - $signed({2'b00, count_mid, 1'b0})
              + $signed({3'b000, count_low});
  assign offset = $signed({2'b00, count_mid}) - $signed({2'b00, TARGET});
  assign span_wide = D_WIDTH'(span);
  assign bend_wide = D_WIDTH'(bend);
  assign offset_wide = D_WIDTH'(offset);
  assign discriminant = span_wide * span_wide - ((bend_wide * offset_wide) <<< 3);

  assign bracketed = count_low <= TARGET && TARGET <= count_high
                  && count_low < count_mid && count_mid < count_high;

  assign {table_fail, range_bit, trim} = trim_lookup(discriminant);
  assign fail = table_fail || !bracketed;

endmodule
