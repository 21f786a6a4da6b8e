`timescale 1ns/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       use_registers,
  input  logic       restart,
  input  logic       lost_event,
  input  logic       phase_ok,
  input  logic [3:0] band_register,
  input  logic [4:0] trim_register,
  input  logic       range_register,

  output logic       count_start,
  output logic       count_long,
  input  logic       count_idle,
  input  logic       count_finish,
  input  logic       count_ok,
  input  logic [7:0] count_value,

  output logic       bias_en,
  output logic       ldo_en,
  output logic       div_resetb,
  output logic       cal_en,
  output logic       cal_s0,
  output logic       cal_s1,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       icp_range,
  output logic       cp_en,
  output logic       armed,
  output logic       lock,
  output logic       lol_set,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       busy,
  output logic [7:0] last_count
);

  // waits in REF cycles of 20 ns
  // bias: the bias bench starts every line within 5% in 74 ns or less at the three corners
  localparam int BIAS_WAIT = 8;
  // regulator: from LDO_EN, VREG settles within 10 mV of VCTRL at VCAL mid in about 0.5 us at
  // ss_1v71_n40, the slowest start of the coldstart bench; the first count waits SETTLE more
  localparam int REGULATOR_WAIT = 30;
  // band change: the bank gates switch in about 1 ns and the regulator takes up the ring's new
  // current within 1 mV in 139 ns at ss_1v71_n40
  localparam int SETTLE = 8;
  // VCAL change: the calibration switch settles within 0.3 us after every select change
  localparam int SETTLE_CAL = 15;

  localparam logic [7:0] SEARCH_TARGET = 8'd32;
  localparam int LOCK_PHASE_CYCLES = 32;
  localparam int LOCK_WINDOWS = 2;
  localparam int LOL_PHASE_CYCLES = 16;

  typedef enum logic [2:0] {OFF, BIAS, REGULATOR, SEARCH, TRIM, CLOSED, FAILED} state_t;
  typedef enum logic [1:0] {VCAL_LOW, VCAL_HIGH, VCAL_MID, EVALUATE} stage_t;

  state_t     state;
  stage_t     stage;
  logic [4:0] timer;
  logic       counting;
  logic       pending;
  logic       manual;
  logic [1:0] bit_index;
  logic [3:0] code;
  logic [3:0] band_calibrated;
  logic [4:0] trim_calibrated;
  logic       range_calibrated;
  logic [7:0] count_low;
  logic [7:0] count_high;
  logic [7:0] count_mid;
  logic       law_fail;
  logic       law_range;
  logic [4:0] law_trim;
  logic [5:0] phase_high_run;
  logic [4:0] phase_low_run;
  logic [1:0] good_windows;
  logic       result;
  logic       result_ok;
  logic [7:0] result_count;
  logic       count_near;
  logic [3:0] trial;
  logic       fast_enough;
  logic [3:0] kept;
  logic       calibrating;

  trim_law law (
    .count_low(count_low), .count_mid(count_mid), .count_high(count_high),
    .fail(law_fail), .range_bit(law_range), .trim(law_trim)
  );

  // counts of an earlier, abandoned request are dropped by pending
  assign count_start = counting && !pending && count_idle;
  assign count_long = state == TRIM;
  assign result = count_finish && pending;
  assign result_ok = count_ok;
  assign result_count = count_ok ? count_value : 8'd0;
  assign count_near = count_ok && count_value >= SEARCH_TARGET - 8'd1
                   && count_value <= SEARCH_TARGET + 8'd1;
  assign trial = code | (4'b0001 << bit_index);
  assign fast_enough = result_ok && count_value >= SEARCH_TARGET;
  assign kept = fast_enough ? trial : code;
  assign calibrating = state == SEARCH || state == TRIM || state == CLOSED || state == FAILED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      stage <= VCAL_LOW;
      timer <= '0;
      counting <= 1'b0;
      pending <= 1'b0;
      manual <= 1'b0;
      bit_index <= '0;
      code <= '0;
      band_calibrated <= '0;
      trim_calibrated <= '0;
      range_calibrated <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      count_mid <= '0;
      phase_high_run <= '0;
      phase_low_run <= '0;
      good_windows <= '0;
      lock <= 1'b0;
      lol_set <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      last_count <= '0;
    end else begin
      lol_set <= 1'b0;
      timer <= timer + 5'd1;
      if (count_start) pending <= 1'b1;
      if (result) begin
        pending <= 1'b0;
        last_count <= result_count;
      end

      case (state)
        OFF: begin
          timer <= '0;
          if (enable) state <= BIAS;
        end

        BIAS: begin
          if (timer == 5'(BIAS_WAIT - 1)) begin
            state <= REGULATOR;
            timer <= '0;
          end
        end

        REGULATOR: begin
          band_calibrated <= '0;
          if (timer == 5'(REGULATOR_WAIT - 1)) begin
            if (use_registers) state <= CLOSED;
            else state <= SEARCH;
            manual <= use_registers;
            bit_index <= 2'd3;
            code <= '0;
            band_calibrated <= 4'b1000;
            timer <= '0;
          end
        end

        // binary search from the top bit, a bit is kept while the band is still fast enough
        SEARCH: begin
          if (!counting) begin
            if (timer == 5'(SETTLE - 1)) counting <= 1'b1;
          end else if (result) begin
            counting <= 1'b0;
            timer <= '0;
            code <= kept;
            if (bit_index == 2'd0) begin
              state <= TRIM;
              stage <= VCAL_LOW;
              band_calibrated <= kept;
            end else begin
              bit_index <= bit_index - 2'd1;
              band_calibrated <= kept | (4'b0001 << (bit_index - 2'd1));
            end
          end
        end

        // counts at VCAL low, high and mid over the long window, then the trim law
        TRIM: begin
          if (stage == EVALUATE) begin
            if (law_fail) begin
              state <= FAILED;
              cal_fail <= 1'b1;
            end else begin
              state <= CLOSED;
              cal_done <= 1'b1;
              trim_calibrated <= law_trim;
              range_calibrated <= law_range;
            end
          end else if (!counting) begin
            if (timer == 5'(SETTLE_CAL - 1)) counting <= 1'b1;
          end else if (result) begin
            counting <= 1'b0;
            timer <= '0;
            case (stage)
              VCAL_LOW: begin
                count_low <= result_count;
                stage <= VCAL_HIGH;
              end
              VCAL_HIGH: begin
                count_high <= result_count;
                stage <= VCAL_MID;
              end
              default: begin
                count_mid <= result_count;
                stage <= EVALUATE;
              end
            endcase

            // a lost count reads as zero, which still passes the law's bracket check at VCAL low,
            // so a lost count at any stage fails calibration at once
            if (!result_ok) begin
              state <= FAILED;
              cal_fail <= 1'b1;
            end
          end
        end

        // count windows run back to back while closed
        CLOSED: begin
          counting <= 1'b1;
          phase_high_run <= phase_ok ? (phase_high_run == 6'(LOCK_PHASE_CYCLES) ? phase_high_run
                                        : phase_high_run + 6'd1) : '0;
          phase_low_run <= phase_ok ? '0 : (phase_low_run == 5'(LOL_PHASE_CYCLES) ? phase_low_run
                                            : phase_low_run + 5'd1);
          if (result) good_windows <= count_near ? (good_windows == 2'(LOCK_WINDOWS) ? good_windows
                                                    : good_windows + 2'd1) : '0;

          // a count off by more than one or lost, or 16 cycles of PHASE_OK low, loses lock
          if (lock && ((result && !count_near) || phase_low_run == 5'(LOL_PHASE_CYCLES))) begin
            lock <= 1'b0;
            lol_set <= 1'b1;
          end else if (!lock && phase_high_run == 6'(LOCK_PHASE_CYCLES)
                       && good_windows == 2'(LOCK_WINDOWS)) begin
            lock <= 1'b1;
          end
        end

        FAILED: begin
          timer <= '0;
        end

        default: state <= OFF;
      endcase

      // restart from SEARCH once bias and regulator are up
      if ((restart || lost_event) && calibrating) begin
        if (use_registers) state <= CLOSED;
        else state <= SEARCH;
        manual <= use_registers;
        bit_index <= 2'd3;
        code <= '0;
        band_calibrated <= 4'b1000;
        timer <= '0;
        counting <= 1'b0;
        pending <= 1'b0;
        lock <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
        phase_high_run <= '0;
        phase_low_run <= '0;
        good_windows <= '0;
      end

      if (!enable) begin
        state <= OFF;
        timer <= '0;
        counting <= 1'b0;
        pending <= 1'b0;
        lock <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
        band_calibrated <= '0;
        phase_high_run <= '0;
        phase_low_run <= '0;
        good_windows <= '0;
      end
    end
  end

  // controls to the analog blocks come from flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      ldo_en <= 1'b0;
      div_resetb <= 1'b0;
      cal_en <= 1'b0;
      cal_s0 <= 1'b0;
      cal_s1 <= 1'b0;
      band <= '0;
      trim <= '0;
      icp_range <= 1'b0;
      cp_en <= 1'b0;
      armed <= 1'b0;
      busy <= 1'b0;
    end else begin
      bias_en <= state != OFF;
      ldo_en <= state != OFF && state != BIAS;
      div_resetb <= state != OFF && state != BIAS;
      cal_en <= state == REGULATOR || state == SEARCH || state == TRIM
                || state == FAILED;
      cal_s0 <= state == TRIM && stage == VCAL_LOW;
      cal_s1 <= state == TRIM && stage == VCAL_HIGH;
      band <= manual && state == CLOSED ? band_register : band_calibrated;
      trim <= manual ? trim_register : trim_calibrated;
      icp_range <= manual ? range_register : range_calibrated;
      cp_en <= state == CLOSED;
      armed <= calibrating;
      busy <= state == BIAS || state == REGULATOR || state == SEARCH || state == TRIM;
    end
  end

endmodule
