`timescale 1ns/1ps

module ref_beacon (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lost_fb,
  output logic [1:0] beacon,
  output logic       lost_event,
  output logic       clear
);

  logic lost_ref;

  sync2 lost_sync (.clk(clk), .rst_n(rst_n), .d(lost_fb), .q(lost_ref));

  // gray count: the pair changes every REF cycle but each bit only every second one, so an FB
  // as slow as about 17 MHz still sees it move
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beacon <= '0;
      clear <= 1'b0;
    end else begin
      beacon <= {beacon[0], !beacon[1]};
      clear <= lost_ref;
    end
  end

  assign lost_event = lost_ref && !clear;

endmodule
