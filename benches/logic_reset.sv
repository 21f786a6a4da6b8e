`timescale 1ns/1ps

module logic_reset;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n;
  logic       phase_ok = 1'b0;
  logic [2:0] bus_addr = '0;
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

  regstrobe_logic dut (.*);

  // REF runs, FB stays low and reset is never released
  always #10 ref_clk = !ref_clk;

  // reset falls from unknown as at power-up, because an initial value gives the flops no edge
  initial #1 rst_n = 1'b0;

  initial begin
    repeat (50) @(posedge ref_clk);
    #5;
    $display("outputs 20");
    $display("output bus_rdata 8 %b", bus_rdata);
    $display("output bias_en 1 %b", bias_en);
    $display("output ldo_en 1 %b", ldo_en);
    $display("output div_resetb 1 %b", div_resetb);
    $display("output div_p 4 %b", div_p);
    $display("output div_e 1 %b", div_e);
    $display("output cal_en 1 %b", cal_en);
    $display("output cal_s0 1 %b", cal_s0);
    $display("output cal_s1 1 %b", cal_s1);
    $display("output band 4 %b", band);
    $display("output trim 5 %b", trim);
    $display("output icp_range 1 %b", icp_range);
    $display("output cp_en 1 %b", cp_en);
    $display("output dtc_code 7 %b", dtc_code);
    $display("output dtc_load 4 %b", dtc_load);
    $display("output lock 1 %b", lock);
    $display("output lol 1 %b", lol);
    $display("output lor 1 %b", lor);
    $display("output cal_done 1 %b", cal_done);
    $display("output cal_fail 1 %b", cal_fail);
    $display("outputs end");
    $finish;
  end

endmodule
