`timescale 1ns/1ps

module fb_count (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       gate,
  output logic [7:0] count,
  output logic       done
);

  logic       counter_rst_n;
  logic       gate_fb;
  logic       gate_last;
  logic [7:0] running;

  // the clear comes from a REF flop and acts without an FB edge, because FB may have stopped
  assign counter_rst_n = rst_n && !clear;

  sync2 gate_sync (.clk(fb), .rst_n(counter_rst_n), .d(gate), .q(gate_fb));

  // count while the gate is seen high, hold the total and toggle done at its fall
  always_ff @(posedge fb or negedge counter_rst_n) begin
    if (!counter_rst_n) begin
      gate_last <= 1'b0;
      running <= '0;
      count <= '0;
      done <= 1'b0;
    end else begin
      gate_last <= gate_fb;
      if (gate_fb) begin
        if (running != 8'hff) running <= running + 8'd1;
      end else begin
        running <= '0;
      end
      if (gate_last && !gate_fb) begin
        count <= running;
        done <= !done;
      end
    end
  end

endmodule
