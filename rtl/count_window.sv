`timescale 1ns/1ps

module count_window #(
  parameter int TIMEOUT = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       long_window,
  input  logic       done_fb,
  input  logic [7:0] count_fb,
  output logic       gate,
  output logic       clear,
  output logic       idle,
  output logic       finish,
  output logic       finish_ok,
  output logic [7:0] count
);

  typedef enum logic [1:0] {IDLE, WINDOW, WAIT, CLEAR} state_t;

  state_t     state;
  logic [6:0] timer;
  logic       done_ref;
  logic       expected;
  logic       acked;

  sync2 done_sync (.clk(clk), .rst_n(rst_n), .d(done_fb), .q(done_ref));

  assign acked = done_ref == expected;
  assign idle = state == IDLE;

  // every way into IDLE leaves done_ref equal to expected and the FB counter's running count at
  // zero, so a request opens its window at once
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      gate <= 1'b0;
      clear <= 1'b0;
      expected <= 1'b0;
      finish <= 1'b0;
      finish_ok <= 1'b0;
      count <= '0;
    end else begin
      finish <= 1'b0;
      finish_ok <= 1'b0;
      timer <= timer + 7'd1;
      case (state)
        IDLE: begin
          timer <= '0;
          if (start) begin
            state <= WINDOW;
            gate <= 1'b1;
          end
        end

        WINDOW: begin
          if (timer == (long_window ? 7'd63 : 7'd31)) begin
            state <= WAIT;
            gate <= 1'b0;
            expected <= !expected;
            timer <= '0;
          end
        end

        // a count that does not return is lost, and the FB counter is cleared, because a count
        // left in it by a stopped FB would otherwise run on into the next window
        WAIT: begin
          if (acked) begin
            state <= IDLE;
            finish <= 1'b1;
            finish_ok <= 1'b1;
            count <= count_fb;
          end else if (timer == 7'(TIMEOUT - 1)) begin
            state <= CLEAR;
            clear <= 1'b1;
            finish <= 1'b1;
            timer <= '0;
          end
        end

        // the clear resets the FB counter without an FB edge and its done flag takes two REF edges
        // to come back, and the gate is low at the release, so every FB flop's D is its reset value
        CLEAR: begin
          if (timer >= 7'd2 && !done_ref) begin
            state <= IDLE;
            clear <= 1'b0;
            expected <= 1'b0;
          end
        end
      endcase
    end
  end

endmodule
