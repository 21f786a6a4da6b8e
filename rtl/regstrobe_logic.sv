`timescale 1ns/1ps

module regstrobe_logic (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       phase_ok,
  input  logic [2:0] bus_addr,
  input  logic [7:0] bus_wdata,
  input  logic       bus_we,
  output logic [7:0] bus_rdata,
  output logic       bias_en,
  output logic       ldo_en,
  output logic       div_resetb,
  output logic [3:0] div_p,
  output logic       div_e,
  output logic       cal_en,
  output logic       cal_s0,
  output logic       cal_s1,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       icp_range,
  output logic       cp_en,
  output logic [6:0] dtc_code,
  output logic [3:0] dtc_load,
  output logic       lock,
  output logic       lol,
  output logic       lor,
  output logic       cal_done,
  output logic       cal_fail
);

  logic       rst_ref_n;
  logic       rst_fb_n;
  logic       phase_ok_ref;

  logic       enable;
  logic       use_registers;
  logic       restart;
  logic [3:0] band_register;
  logic [4:0] trim_register;
  logic       range_register;
  logic       lor_register;
  logic       busy;
  logic [7:0] last_count;

  logic       count_start;
  logic       count_long;
  logic       count_idle;
  logic       count_finish;
  logic       count_ok;
  logic [7:0] count_value;
  logic       gate;
  logic       count_clear;
  logic       done_fb;
  logic [7:0] count_fb;

  logic [1:0] beacon;
  logic       armed;
  logic       lost;
  logic       lost_event;
  logic       watch_clear;
  logic       lock_ref;
  logic       cp_en_ref;
  logic       lol_set;

  // resets
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  sync2 phase_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(phase_ok), .q(phase_ok_ref));

  registers registers (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .addr(bus_addr), .wdata(bus_wdata), .we(bus_we), .rdata(bus_rdata),
    .enable(enable), .use_registers(use_registers), .restart(restart),
    .div_p(div_p), .div_e(div_e), .dtc_code(dtc_code), .dtc_load(dtc_load),
    .band_register(band_register), .trim_register(trim_register),
    .range_register(range_register),
    .band_in_use(band), .trim_in_use(trim), .range_in_use(icp_range),
    .lock(lock), .lol_set(lol_set), .lor_set(lost_event), .lor_now(lost),
    .cal_done(cal_done), .cal_fail(cal_fail), .busy(busy), .count(last_count),
    .lol(lol), .lor(lor_register)
  );

  sequencer sequencer (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .enable(enable), .use_registers(use_registers), .restart(restart),
    .lost_event(lost_event), .phase_ok(phase_ok_ref),
    .band_register(band_register), .trim_register(trim_register),
    .range_register(range_register),
    .count_start(count_start), .count_long(count_long), .count_idle(count_idle),
    .count_finish(count_finish), .count_ok(count_ok), .count_value(count_value),
    .bias_en(bias_en), .ldo_en(ldo_en), .div_resetb(div_resetb),
    .cal_en(cal_en), .cal_s0(cal_s0), .cal_s1(cal_s1),
    .band(band), .trim(trim), .icp_range(icp_range), .cp_en(cp_en_ref), .armed(armed),
    .lock(lock_ref), .lol_set(lol_set), .cal_done(cal_done), .cal_fail(cal_fail),
    .busy(busy), .last_count(last_count)
  );

  // frequency counter
  count_window window (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .start(count_start), .long_window(count_long), .done_fb(done_fb), .count_fb(count_fb),
    .gate(gate), .clear(count_clear), .idle(count_idle), .finish(count_finish), .finish_ok(count_ok),
    .count(count_value)
  );

  fb_count counter (
    .fb(fb), .rst_n(rst_fb_n), .clear(count_clear), .gate(gate), .count(count_fb), .done(done_fb)
  );

  // reference watch
  ref_beacon beacon_source (
    .clk(ref_clk), .rst_n(rst_ref_n), .lost_fb(lost),
    .beacon(beacon), .lost_event(lost_event), .clear(watch_clear)
  );

  ref_watch watch (
    .fb(fb), .rst_n(rst_fb_n), .clear(watch_clear), .armed(armed), .beacon(beacon),
    .lost(lost)
  );

  // REF flops stop with their clock, so a lost reference acts on these outputs directly
  assign lock = lock_ref && !lost;
  assign cp_en = cp_en_ref && !lost;
  assign lor = lor_register || lost;

endmodule
