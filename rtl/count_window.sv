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
  output logic       idle,
  output logic       finish,
  output logic       finish_ok,
  output logic [7:0] count
);

  typedef enum logic [1:0] {IDLE, STALE, WINDOW, WAIT} state_t;

  state_t     state;
  logic [6:0] timer;
  logic       done_ref;
  logic       expected;
  logic       acked;

  sync2 done_sync (.clk(clk), .rst_n(rst_n), .d(done_fb), .q(done_ref));

  assign acked = done_ref == expected;
  assign idle = state == IDLE;

  // a window opens only once the previous one is acknowledged, because a count left over from
  // a stopped FB would otherwise run on into the next window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      gate <= 1'b0;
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
            if (acked) state <= WINDOW;
            else state <= STALE;
            gate <= acked;
          end
        end

        STALE: begin
          if (acked) begin
            state <= WINDOW;
            gate <= 1'b1;
            timer <= '0;
          end else if (timer == 7'(TIMEOUT - 1)) begin
            state <= IDLE;
            finish <= 1'b1;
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

        WAIT: begin
          if (acked) begin
            state <= IDLE;
            finish <= 1'b1;
            finish_ok <= 1'b1;
            count <= count_fb;
          end else if (timer == 7'(TIMEOUT - 1)) begin
            state <= IDLE;
            finish <= 1'b1;
          end
        end
      endcase
    end
  end

endmodule
