`timescale 1ns/1ps

module count_handshake;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n;
  logic       phase_ok = 1'b0;
  logic [2:0] bus_addr = 3'd7;
  logic [7:0] bus_wdata = '0;
  logic       bus_we = 1'b0;

  logic [7:0] bus_rdata;
  logic       bias_en;
  logic       ldo_en;
  logic       div_resetb;
  logic [3:0] div_p;
  logic       div_e;
  logic       cal_en;
  logic       cal_s0;
  logic       cal_s1;
  logic [3:0] band;
  logic [4:0] trim;
  logic       icp_range;
  logic       cp_en;
  logic [6:0] dtc_code;
  logic [3:0] dtc_load;
  logic       lock;
  logic       lol;
  logic       lor;
  logic       cal_done;
  logic       cal_fail;

  logic       fb_on = 1'b0;

  regstrobe_logic dut (.*);

  always #10 ref_clk = !ref_clk;

  // FB of 16 ns, 40 edges in a 32-cycle window, its rising edges never within 2 ns of REF's
  always #8 fb = fb_on ? !fb : 1'b0;

  initial #1 rst_n = 1'b0;

  // the top's own nets, read mid-cycle
  always @(negedge ref_clk)
    if (dut.count_finish) $display("count %0t %0d %0d", $time, dut.count_ok, dut.count_value);

  always @(posedge dut.gate) $display("window %0t", $time);

  task automatic finishes(input int number);
    repeat (number) begin
      @(negedge ref_clk);
      while (!dut.count_finish) @(negedge ref_clk);
    end
  endtask

  initial begin
    repeat (4) @(posedge ref_clk);
    #5 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    // EN with AUTO_CAL clear: the loop closes after the regulator wait and windows run back to back
    @(negedge ref_clk);
    bus_addr = 3'd0;
    bus_wdata = 8'h01;
    bus_we = 1'b1;
    @(negedge ref_clk);
    bus_we = 1'b0;
    bus_addr = 3'd7;

    // no FB through the first window
    $display("phase absent %0t", $time);
    finishes(1);

    fb_on = 1'b1;
    $display("phase running %0t", $time);
    finishes(3);

    // FB stops 12 cycles into a window and stays off through the next whole window
    @(posedge dut.gate);
    repeat (12) @(posedge ref_clk);
    #3 fb_on = 1'b0;
    $display("phase stopped %0t", $time);
    finishes(2);

    // FB back 5 cycles into an open window
    @(posedge dut.gate);
    repeat (5) @(posedge ref_clk);
    #3 fb_on = 1'b1;
    $display("phase back %0t", $time);
    finishes(3);

    $display("end");
    $finish(0);
  end

  initial begin
    #60000;
    $display("timeout %0t", $time);
    $finish(0);
  end

endmodule
