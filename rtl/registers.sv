`timescale 1ns/1ps

module registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  // no register has a bit 7
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       we,
  output logic [7:0] rdata,

  output logic       enable,
  output logic       use_registers,
  output logic       restart,
  output logic [3:0] div_p,
  output logic       div_e,
  output logic [6:0] dtc_code,
  output logic [3:0] dtc_load,
  output logic [3:0] band_register,
  output logic [4:0] trim_register,
  output logic       range_register,

  input  logic [3:0] band_in_use,
  input  logic [4:0] trim_in_use,
  input  logic       range_in_use,
  input  logic       lock,
  input  logic       lol_set,
  input  logic       lor_set,
  input  logic       lor_now,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       busy,
  input  logic [7:0] count,
  output logic       lol,
  output logic       lor
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] DIV = 3'd1;
  localparam logic [2:0] DTC = 3'd2;
  localparam logic [2:0] DTC_LOAD = 3'd3;
  localparam logic [2:0] BAND = 3'd4;
  localparam logic [2:0] ICP = 3'd5;
  localparam logic [2:0] STATUS = 3'd6;
  localparam logic [2:0] COUNT = 3'd7;

  logic       auto_cal;
  logic       manual;
  logic [4:0] divide;
  logic       divide_ok;

  assign use_registers = manual || !auto_cal;
  assign divide_ok = wdata[4:0] >= 5'd11 && wdata[4:0] <= 5'd16;

  // divider pins: N = 8 + P with E low, N = 16 with E high and P zero
  assign div_e = divide == 5'd16;
  assign div_p = div_e ? 4'd0 : divide[3:0] - 4'd8;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      auto_cal <= 1'b1;
      manual <= 1'b0;
      restart <= 1'b0;
      divide <= 5'd16;
      dtc_code <= '0;
      dtc_load <= 4'd8;
      band_register <= '0;
      trim_register <= '0;
      range_register <= 1'b0;
      lol <= 1'b0;
      lor <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (we) begin
        case (addr)
          CTRL: begin
            enable <= wdata[0];
            auto_cal <= wdata[1];
            restart <= wdata[2];
            manual <= wdata[3];
          end
          DIV: begin
            if (divide_ok) begin
              divide <= wdata[4:0];
              if (enable && wdata[4:0] != divide) restart <= 1'b1;
            end
          end
          DTC: dtc_code <= wdata[6:0];
          DTC_LOAD: dtc_load <= wdata[3:0];
          BAND: band_register <= wdata[3:0];
          ICP: {range_register, trim_register} <= wdata[5:0];
          STATUS: begin
            if (wdata[1]) lol <= 1'b0;
            if (wdata[2]) lor <= 1'b0;
          end
          default: ;
        endcase
      end

      // a new loss wins over a clear in the same cycle
      if (lol_set) lol <= 1'b1;
      if (lor_set) lor <= 1'b1;
    end
  end

  always_comb begin
    case (addr)
      CTRL: rdata = {4'd0, manual, 1'b0, auto_cal, enable};
      DIV: rdata = {3'd0, divide};
      DTC: rdata = {1'b0, dtc_code};
      DTC_LOAD: rdata = {4'd0, dtc_load};
      BAND: rdata = {4'd0, band_in_use};
      ICP: rdata = {2'd0, range_in_use, trim_in_use};
      STATUS: rdata = {2'd0, busy, cal_fail, cal_done, lor || lor_now, lol, lock};
      COUNT: rdata = count;
      default: rdata = '0;
    endcase
  end

endmodule
