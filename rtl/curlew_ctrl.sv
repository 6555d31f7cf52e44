// Curlew control logic

`timescale 1ps/1ps
`default_nettype none

module curlew_ctrl (
  input  logic       clk_ctrl,
  input  logic       rst_n,
  input  logic       en,
  input  logic       standby,
  input  logic       fb_half,
  input  logic       phase_ok,
  input  logic       vctrl_hi,
  input  logic       vctrl_lo,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [1:0] div_band,
  output logic [2:0] icp_trim,
  output logic       en_vco,
  output logic       en_div,
  output logic       en_cp,
  output logic       en_out,
  output logic       div_rst,
  output logic       hold,
  output logic       lock,
  output logic       cal_fail
);

  // Sequence lengths in clk_ctrl cycles
  localparam int BIAS_CYCLES = 25;
  localparam int START_CYCLES = 13;
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 128;
  localparam int FINAL_CYCLES = 256;
  localparam int PUMP_CYCLES = 12;
  localparam int LOCK_CYCLES = 32;
  localparam int RELOCK_CYCLES = 125;
  localparam int MICROSECOND_CYCLES = 125;
  localparam int SLIP_START_CYCLES = 8;
  localparam int SLIP_CYCLES = 64;

  // Counts: two edges of fb_half a cycle
  localparam int TARGET_COUNT = 2 * WINDOW_CYCLES;
  localparam int FINAL_TARGET_COUNT = 2 * FINAL_CYCLES;
  localparam logic signed [11:0] SLIP_COUNT = 12'(2 * SLIP_CYCLES);
  localparam logic signed [11:0] SLIP_LIMIT = 12'sd2;
  localparam int PHASE_FAILS = 4;

  // Weights of the final decision, as in model/bands.py
  // A count under the target locks above vmid, where the tuning flattens when cold.
  localparam int WEIGHT_ABOVE = 3;
  localparam int WEIGHT_BELOW = 1;

  // Reset values
  localparam logic [3:0] BAND_RESET = 4'd8;
  localparam logic [2:0] ICP_TRIM_RESET = 3'd4;
  localparam logic [7:0] CAL_LIMIT_RESET = 8'd2;
  localparam logic [7:0] STANDBY_LIMIT_RESET = 8'd100;
  // Band 15 in the top two bits: 0,0,0,1,1,1,2,2,2,2,3,3,3,3,3,3 from band 15 down.
  localparam logic [31:0] MAP_RESET = 32'h015AAFFF;
  // Loop-gain table: icp_trim of band b in reference range r in bits 3 (16 r + b) + 2 to 3 (16 r + b),
  // from model/gain_table.json (model/gain_table.py over the fit at every corner)
  localparam logic [3071:0] GAIN_TABLE = 3072'h6A22512519246A22512519246A22592519246A22592519246A225925192466226125192466326125192466326925192466326A2519246A42722519246A427A2519246A427A2519246A427A2519246A427A2519246A427A2519246DC27B2519246DC27B2519246D427B2519246D447B2519246D447C2519246D447C2519246D447D2519246D447E2519246D467E2519246D467F4519246CC64F4519246CC84F4519246D484F4519246D484F4519246D484F4519246D488F4519246D488F4519246D488F6519246DB88F6519246DB88F8519246DA88F8519246E28CFA919246E28CFC919246E2ACFC919246E2ACAE919246E2B0AE919246E2B12E919246E1B12E919246E1B12E919246E1B12ED19246E2B12ED19246E2B12ED19246E2B12F119246E3B12F119246E3B12F519246E3912F919246E391AFD19246E471AFD19246E471AFD19246E451AFD19246E451AFD19246E4522FD99246E4522FD99246E4522FD99246E4522FD99246E4522FE19246E4522FE19246E4522FEA9246E4522FF2924;

  // Register addresses
  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_BAND = 4'd2;
  localparam logic [3:0] ADDR_ICP_TRIM = 4'd3;
  localparam logic [3:0] ADDR_MAP = 4'd4;
  localparam logic [3:0] ADDR_CAL_LIMIT = 4'd8;
  localparam logic [3:0] ADDR_STANDBY_LIMIT = 4'd9;
  localparam logic [3:0] ADDR_COUNT_LOW = 4'd10;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'd11;
  localparam logic [3:0] ADDR_GAIN = 4'd12;

  // States, as read in the status register
  typedef enum logic [3:0] {
    IDLE     = 4'd0,
    BIAS     = 4'd1,
    START    = 4'd2,
    SETTLE   = 4'd3,
    COUNT    = 4'd4,
    CAL_FAIL = 4'd5,
    PUMP     = 4'd6,
    TRACK    = 4'd7,
    STANDBY  = 4'd8,
    WAKE     = 4'd9
  } state_t;

  // Convert Gray to binary
  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // Count low bits
  function automatic logic [3:0] count_zeros(input logic [7:0] bits);
    logic [3:0] zeros;
    zeros = 4'd0;
    for (int i = 0; i < 8; i++) zeros = zeros + {3'd0, ~bits[i]};
    return zeros;
  endfunction

  // Weigh a final count's distance from its target
  function automatic logic [11:0] distance(input logic [9:0] count);
    return (count >= 10'(FINAL_TARGET_COUNT)) ? 12'(count - 10'(FINAL_TARGET_COUNT)) * 12'(WEIGHT_BELOW)
                                              : 12'(10'(FINAL_TARGET_COUNT) - count) * 12'(WEIGHT_ABOVE);
  endfunction

  // Feedback counters, fb_half domain

  logic [9:0] rise_binary, rise_gray, fall_binary, fall_gray;

  // Count rising edges
  always_ff @(posedge fb_half or negedge rst_n) begin
    if (!rst_n) begin
      rise_binary <= '0;
      rise_gray <= '0;
    end else begin
      rise_binary <= rise_binary + 10'd1;
      rise_gray <= (rise_binary + 10'd1) ^ ((rise_binary + 10'd1) >> 1);
    end
  end

  // Count falling edges
  always_ff @(negedge fb_half or negedge rst_n) begin
    if (!rst_n) begin
      fall_binary <= '0;
      fall_gray <= '0;
    end else begin
      fall_binary <= fall_binary + 10'd1;
      fall_gray <= (fall_binary + 10'd1) ^ ((fall_binary + 10'd1) >> 1);
    end
  end

  // Synchronisers, clk_ctrl domain

  logic [4:0] async_meta, async_sync;
  logic [9:0] rise_meta, rise_sync, fall_meta, fall_sync;
  logic [9:0] edge_sum;
  logic en_s, standby_s, phase_ok_s, vctrl_hi_s, vctrl_lo_s;

  // Sample asynchronous inputs through two flops
  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      async_meta <= '0;
      async_sync <= '0;
      rise_meta <= '0;
      rise_sync <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
      edge_sum <= '0;
    end else begin
      async_meta <= {vctrl_lo, vctrl_hi, phase_ok, standby, en};
      async_sync <= async_meta;
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
      edge_sum <= gray_to_binary(rise_sync) + gray_to_binary(fall_sync);
    end
  end

  assign {vctrl_lo_s, vctrl_hi_s, phase_ok_s, standby_s, en_s} = async_sync;

  // Registers

  logic [2:0] icp_trim_q;
  logic [31:0] map_q;
  logic [7:0] cal_limit_q, standby_limit_q;
  // Reference range in 5:0, table off in 6
  logic [6:0] gain_q;
  logic restart_q;

  // Write the register port
  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      icp_trim_q <= ICP_TRIM_RESET;
      map_q <= MAP_RESET;
      cal_limit_q <= CAL_LIMIT_RESET;
      standby_limit_q <= STANDBY_LIMIT_RESET;
      gain_q <= '0;
      restart_q <= 1'b0;
    end else begin
      restart_q <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[0];
      if (reg_we) begin
        case (reg_addr)
          ADDR_ICP_TRIM: icp_trim_q <= reg_wdata[2:0];
          ADDR_MAP: map_q[7:0] <= reg_wdata;
          ADDR_MAP + 4'd1: map_q[15:8] <= reg_wdata;
          ADDR_MAP + 4'd2: map_q[23:16] <= reg_wdata;
          ADDR_MAP + 4'd3: map_q[31:24] <= reg_wdata;
          ADDR_CAL_LIMIT: cal_limit_q <= reg_wdata;
          ADDR_STANDBY_LIMIT: standby_limit_q <= reg_wdata;
          ADDR_GAIN: gain_q <= {reg_wdata[7], reg_wdata[5:0]};
          default: ;
        endcase
      end
    end
  end

  // Sequencer state

  state_t state_q, state_d;
  logic [7:0] timer_q, timer_d;
  logic [2:0] step_q, step_d;
  logic [3:0] code_q, code_d;
  logic [9:0] base_q, base_d;
  logic [9:0] first_count_q, first_count_d;
  logic [9:0] count_q, count_d;
  logic cal_done_q, cal_done_d;
  logic bias_done_q, bias_done_d;
  logic [7:0] microseconds_q, microseconds_d;

  // Lock detection state
  logic [5:0] good_q, good_d;
  logic [7:0] history_q, history_d;
  logic [6:0] slip_timer_q, slip_timer_d;
  logic slip_armed_q, slip_armed_d;
  logic [9:0] slip_base_q, slip_base_d;
  logic signed [11:0] slip_difference_q, slip_difference_d;
  logic slipped_q, slipped_d;
  logic edge_q, edge_d;

  // Outputs
  logic [3:0] band_q, band_d;
  logic [1:0] div_band_q, div_band_d;
  logic en_vco_q, en_vco_d, en_div_q, en_div_d, en_cp_q, en_cp_d, en_out_q, en_out_d;
  logic div_rst_q, div_rst_d, hold_q, hold_d, lock_q, lock_d, cal_fail_q, cal_fail_d;

  // Window arithmetic
  logic [9:0] window_count, slip_count;
  logic [3:0] trial_mask, kept_code, next_code;
  logic [9:0] kept_count;
  logic fail, good_now, phase_failing;
  logic signed [11:0] slip_sum;

  logic [7:0] history_shift;
  logic [7:0] map_byte0, map_byte1, map_byte2, map_byte3, count_low, count_high;

  assign window_count = edge_sum - base_q;
  assign history_shift = {history_q[6:0], phase_ok_s};
  assign slip_count = edge_sum - slip_base_q;

  always_comb begin
    // Hold by default
    state_d = state_q;
    timer_d = timer_q + 8'd1;
    step_d = step_q;
    code_d = code_q;
    base_d = base_q;
    first_count_d = first_count_q;
    count_d = count_q;
    cal_done_d = cal_done_q;
    bias_done_d = bias_done_q;
    microseconds_d = microseconds_q;
    good_d = good_q;
    history_d = history_q;
    slip_timer_d = slip_timer_q;
    slip_armed_d = slip_armed_q;
    slip_base_d = slip_base_q;
    slip_difference_d = slip_difference_q;
    slipped_d = slipped_q;
    edge_d = edge_q;
    band_d = band_q;
    en_vco_d = en_vco_q;
    en_div_d = en_div_q;
    en_cp_d = en_cp_q;
    en_out_d = en_out_q;
    div_rst_d = div_rst_q;
    hold_d = hold_q;
    lock_d = lock_q;
    cal_fail_d = cal_fail_q;

    trial_mask = 4'b1000 >> step_q;
    kept_code = code_q;
    next_code = code_q;
    kept_count = first_count_q;
    fail = 1'b0;
    good_now = phase_ok_s && !vctrl_hi_s && !vctrl_lo_s;
    phase_failing = 1'b0;
    slip_sum = '0;

    if (!en_s) begin
      // Turn everything off as at reset
      state_d = IDLE;
      timer_d = '0;
      cal_done_d = 1'b0;
      bias_done_d = 1'b0;
      band_d = BAND_RESET;
      en_vco_d = 1'b0;
      en_div_d = 1'b0;
      en_cp_d = 1'b0;
      en_out_d = 1'b0;
      div_rst_d = 1'b1;
      hold_d = 1'b1;
      lock_d = 1'b0;
      cal_fail_d = 1'b0;
    end else if (standby_s && state_q != IDLE && state_q != STANDBY) begin
      // Enter standby
      // The PFD held in reset dumps the pump's currents, so en_cp and hold keep their values.
      state_d = STANDBY;
      timer_d = '0;
      microseconds_d = '0;
      en_vco_d = 1'b0;
      en_div_d = 1'b0;
      en_out_d = 1'b0;
      div_rst_d = 1'b1;
      lock_d = 1'b0;
    end else if (restart_q && state_q != IDLE && state_q != BIAS && state_q != STANDBY) begin
      // Restart the search
      state_d = START;
      timer_d = '0;
      cal_done_d = 1'b0;
      cal_fail_d = 1'b0;
      lock_d = 1'b0;
      en_vco_d = 1'b1;
      en_div_d = 1'b1;
      en_out_d = 1'b1;
      en_cp_d = 1'b0;
      div_rst_d = 1'b0;
      hold_d = 1'b1;
    end else begin
      case (state_q)
        IDLE: begin
          // Start the bias
          state_d = BIAS;
          timer_d = '0;
        end

        BIAS: begin
          // Start the VCO and dividers with hold on
          if (timer_q == 8'(BIAS_CYCLES - 1)) begin
            state_d = START;
            timer_d = '0;
            bias_done_d = 1'b1;
            en_vco_d = 1'b1;
            en_div_d = 1'b1;
            en_out_d = 1'b1;
            en_cp_d = 1'b0;
            div_rst_d = 1'b0;
            hold_d = 1'b1;
          end
        end

        START: begin
          // Begin the search at the MSB
          if (timer_q == 8'(START_CYCLES - 1)) begin
            state_d = SETTLE;
            timer_d = '0;
            cal_done_d = 1'b0;
            step_d = '0;
            code_d = 4'b1000;
            band_d = 4'b1000;
          end
        end

        SETTLE: begin
          // Open the count window
          if (timer_q == 8'(SETTLE_CYCLES - 1)) begin
            state_d = COUNT;
            timer_d = '0;
            base_d = edge_sum;
          end
        end

        COUNT: begin
          // Count the LSB trial and its neighbour over the longer window
          if (timer_q == 8'(((step_q < 3'd3) ? WINDOW_CYCLES : FINAL_CYCLES) - 1)) begin
            count_d = window_count;
            state_d = SETTLE;
            timer_d = '0;
            if (step_q < 3'd3) begin
              // Keep the bit when the VCO is slow
              next_code = (window_count < 10'(TARGET_COUNT)) ? band_q : (band_q & ~trial_mask);
              code_d = next_code;
              step_d = step_q + 3'd1;
              band_d = next_code | (trial_mask >> 1);
            end else if (step_q == 3'd3) begin
              // Count the neighbour across the target: above when slow, below when fast
              code_d = band_q;
              first_count_d = window_count;
              step_d = 3'd4;
              band_d = (window_count < 10'(FINAL_TARGET_COUNT)) ? ((band_q == 4'd15) ? 4'd15 : band_q + 4'd1)
                                                                : band_q - 4'd1;
            end else begin
              // Keep the nearer weighted count; a tie keeps the lower code
              if ((band_q < code_q) ? (distance(window_count) <= distance(first_count_q))
                                    : (distance(window_count) < distance(first_count_q))) begin
                kept_code = band_q;
                kept_count = window_count;
              end
              band_d = kept_code;
              // The limit is in counts of a 128-cycle window, so it doubles here.
              fail = (kept_code == 4'd15 && {1'b0, kept_count} < 11'(FINAL_TARGET_COUNT) - {2'd0, cal_limit_q, 1'b0}) ||
                     (kept_code == 4'd0 && {1'b0, kept_count} > 11'(FINAL_TARGET_COUNT) + {2'd0, cal_limit_q, 1'b0});
              if (fail) begin
                // Fail with hold on and the pump off
                state_d = CAL_FAIL;
                cal_fail_d = 1'b1;
              end else begin
                // Start tracking with the pump's currents dumped
                state_d = PUMP;
                cal_done_d = 1'b1;
                div_rst_d = 1'b1;
                en_cp_d = 1'b1;
              end
            end
          end
        end

        CAL_FAIL: begin
          timer_d = '0;
        end

        PUMP: begin
          en_cp_d = 1'b1;
          // Release the dividers and open hold together
          if (timer_q == 8'(PUMP_CYCLES - 1)) begin
            state_d = TRACK;
            timer_d = '0;
            div_rst_d = 1'b0;
            hold_d = 1'b0;
            lock_d = 1'b0;
            good_d = '0;
            history_d = '0;
            slip_timer_d = '0;
            slip_armed_d = 1'b0;
            slip_difference_d = '0;
            slipped_d = 1'b0;
          end
        end

        TRACK: begin
          // Watch for slips
          slip_timer_d = slip_timer_q + 7'd1;
          if (!slip_armed_q) begin
            if (slip_timer_q == 7'(SLIP_START_CYCLES - 1)) begin
              slip_armed_d = 1'b1;
              slip_base_d = edge_sum;
              slip_timer_d = '0;
            end
          end else if (slip_timer_q == 7'(SLIP_CYCLES - 1)) begin
            slip_base_d = edge_sum;
            slip_timer_d = '0;
            if (!slipped_q) begin
              slip_sum = slip_difference_q + $signed({2'b00, slip_count}) - SLIP_COUNT;
              slip_difference_d = slip_sum;
              slipped_d = (slip_sum >= SLIP_LIMIT) || (slip_sum <= -SLIP_LIMIT);
            end
          end

          // Judge phase and window
          // A locked loop near a window edge keeps its lock and band, and flags the edge.
          history_d = history_shift;
          phase_failing = count_zeros(history_d) >= 4'(PHASE_FAILS);
          good_d = !good_now ? 6'd0 : (good_q == 6'(LOCK_CYCLES)) ? good_q : good_q + 6'd1;
          if (lock_q) begin
            lock_d = !(phase_failing || slipped_d);
            if (vctrl_hi_s || vctrl_lo_s) edge_d = 1'b1;
          end else begin
            lock_d = good_d == 6'(LOCK_CYCLES) && !slipped_d;
          end

          // Step a band or search again after 1 us unlocked
          if (lock_q) begin
            timer_d = '0;
          end else if (timer_q == 8'(RELOCK_CYCLES - 1)) begin
            timer_d = '0;
            good_d = '0;
            lock_d = 1'b0;
            slip_timer_d = '0;
            slip_armed_d = 1'b0;
            slip_difference_d = '0;
            slipped_d = 1'b0;
            if (vctrl_hi_s && band_q != 4'd15) begin
              band_d = band_q + 4'd1;
              edge_d = 1'b0;
            end else if (vctrl_lo_s && !vctrl_hi_s && band_q != 4'd0) begin
              band_d = band_q - 4'd1;
              edge_d = 1'b0;
            end else begin
              state_d = START;
              cal_done_d = 1'b0;
              en_cp_d = 1'b0;
              div_rst_d = 1'b0;
              hold_d = 1'b1;
            end
          end
        end

        STANDBY: begin
          // Count microseconds of standby
          if (timer_q == 8'(MICROSECOND_CYCLES - 1)) begin
            timer_d = '0;
            if (microseconds_q != 8'hFF) microseconds_d = microseconds_q + 8'd1;
          end
          // Close hold after the limit
          if (microseconds_q >= standby_limit_q) hold_d = 1'b1;
          if (!standby_s) begin
            timer_d = '0;
            if (cal_fail_q) begin
              // Return to the failure
              state_d = CAL_FAIL;
              en_vco_d = 1'b1;
              en_div_d = 1'b1;
              en_out_d = 1'b1;
              div_rst_d = 1'b0;
            end else if (cal_done_q && !edge_q) begin
              // Start the VCO and dividers, then track
              state_d = WAKE;
              en_vco_d = 1'b1;
              en_div_d = 1'b1;
              en_out_d = 1'b1;
            end else if (bias_done_q) begin
              // Search again
              state_d = START;
              en_vco_d = 1'b1;
              en_div_d = 1'b1;
              en_out_d = 1'b1;
              en_cp_d = 1'b0;
              div_rst_d = 1'b0;
              hold_d = 1'b1;
            end else begin
              // Finish the bias start
              state_d = BIAS;
            end
          end
        end

        WAKE: begin
          // Dump the pump's currents before the release
          // A pump that ran through standby has settled already, so PUMP then lasts one cycle.
          if (timer_q == 8'(START_CYCLES - 1)) begin
            state_d = PUMP;
            timer_d = en_cp_q ? 8'(PUMP_CYCLES - 1) : '0;
            en_cp_d = 1'b1;
            div_rst_d = 1'b1;
          end
        end

        default: begin
          state_d = IDLE;
          timer_d = '0;
        end
      endcase
    end

    // Clear the edge flag with a new search
    if (!en_s || state_d == START) edge_d = 1'b0;

    // Follow the band with the map
    div_band_d = map_q[{band_d, 1'b0} +: 2];
  end

  // Register the sequencer
  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= IDLE;
      timer_q <= '0;
      step_q <= '0;
      code_q <= '0;
      base_q <= '0;
      first_count_q <= '0;
      count_q <= '0;
      cal_done_q <= 1'b0;
      bias_done_q <= 1'b0;
      microseconds_q <= '0;
      good_q <= '0;
      history_q <= '0;
      slip_timer_q <= '0;
      slip_armed_q <= 1'b0;
      slip_base_q <= '0;
      slip_difference_q <= '0;
      slipped_q <= 1'b0;
      edge_q <= 1'b0;
      band_q <= BAND_RESET;
      div_band_q <= MAP_RESET[{BAND_RESET, 1'b0} +: 2];
      en_vco_q <= 1'b0;
      en_div_q <= 1'b0;
      en_cp_q <= 1'b0;
      en_out_q <= 1'b0;
      div_rst_q <= 1'b1;
      hold_q <= 1'b1;
      lock_q <= 1'b0;
      cal_fail_q <= 1'b0;
    end else begin
      state_q <= state_d;
      timer_q <= timer_d;
      step_q <= step_d;
      code_q <= code_d;
      base_q <= base_d;
      first_count_q <= first_count_d;
      count_q <= count_d;
      cal_done_q <= cal_done_d;
      bias_done_q <= bias_done_d;
      microseconds_q <= microseconds_d;
      good_q <= good_d;
      history_q <= history_d;
      slip_timer_q <= slip_timer_d;
      slip_armed_q <= slip_armed_d;
      slip_base_q <= slip_base_d;
      slip_difference_q <= slip_difference_d;
      slipped_q <= slipped_d;
      edge_q <= edge_d;
      band_q <= band_d;
      div_band_q <= div_band_d;
      en_vco_q <= en_vco_d;
      en_div_q <= en_div_d;
      en_cp_q <= en_cp_d;
      en_out_q <= en_out_d;
      div_rst_q <= div_rst_d;
      hold_q <= hold_d;
      lock_q <= lock_d;
      cal_fail_q <= cal_fail_d;
    end
  end

  // Loop-gain table

  logic [2:0] trim_q;
  logic [9:0] gain_index;

  // Look up the trim by reference range and band
  // Register 12 bit 7 hands the pump to register 3 instead.
  assign gain_index = {gain_q[5:0], band_q};
  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) trim_q <= 3'd4;
    else trim_q <= gain_q[6] ? icp_trim_q : GAIN_TABLE[12'(gain_index) * 12'd3 +: 3];
  end

  // Drive the outputs
  assign band = band_q;
  assign div_band = div_band_q;
  assign icp_trim = trim_q;
  assign en_vco = en_vco_q;
  assign en_div = en_div_q;
  assign en_cp = en_cp_q;
  assign en_out = en_out_q;
  assign div_rst = div_rst_q;
  assign hold = hold_q;
  assign lock = lock_q;
  assign cal_fail = cal_fail_q;

  // Split wide registers into bytes
  assign {map_byte3, map_byte2, map_byte1, map_byte0} = map_q;
  assign count_low = count_q[7:0];
  assign count_high = {6'd0, count_q[9:8]};

  // Read the register port
  always_comb begin
    case (reg_addr)
      ADDR_STATUS: reg_rdata = {state_q, edge_q, cal_done_q, cal_fail_q, lock_q};
      ADDR_BAND: reg_rdata = {2'b00, div_band_q, band_q};
      ADDR_ICP_TRIM: reg_rdata = {5'd0, icp_trim_q};
      ADDR_MAP: reg_rdata = map_byte0;
      ADDR_MAP + 4'd1: reg_rdata = map_byte1;
      ADDR_MAP + 4'd2: reg_rdata = map_byte2;
      ADDR_MAP + 4'd3: reg_rdata = map_byte3;
      ADDR_CAL_LIMIT: reg_rdata = cal_limit_q;
      ADDR_STANDBY_LIMIT: reg_rdata = standby_limit_q;
      ADDR_COUNT_LOW: reg_rdata = count_low;
      ADDR_COUNT_HIGH: reg_rdata = count_high;
      ADDR_GAIN: reg_rdata = {gain_q[6], 1'b0, gain_q[5:0]};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule

`default_nettype wire
