`timescale 1ns/1ps

module ref_watch #(
  parameter int REF_LOST_FB_CYCLES = 16
) (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       armed,
  input  logic [1:0] beacon,
  output logic       lost
);

  logic [1:0] beacon_fb;
  logic [1:0] beacon_last;
  logic       armed_fb;
  logic       watch_rst_n;
  logic [4:0] quiet;

  sync2 #(.WIDTH(3)) inputs_sync (
    .clk(fb), .rst_n(rst_n), .d({armed, beacon}), .q({armed_fb, beacon_fb})
  );

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) beacon_last <= '0;
    else beacon_last <= beacon_fb;
  end

  // the clear comes from a REF flop and acts without an FB edge, because FB may have stopped
  assign watch_rst_n = rst_n && !clear;

  always_ff @(posedge fb or negedge watch_rst_n) begin
    if (!watch_rst_n) begin
      quiet <= '0;
      lost <= 1'b0;
    end else if (!armed_fb || beacon_fb != beacon_last) begin
      quiet <= '0;
    end else if (quiet == 5'(REF_LOST_FB_CYCLES - 1)) begin
      lost <= 1'b1;
    end else begin
      quiet <= quiet + 5'd1;
    end
  end

endmodule
