// The Octaphase controller calibrates the PLL after reset and watches it afterwards, running on the 250 MHz reference.
// After a 200 ns wait for the biases it picks the converter's range and then the ring's band, each by a successive
// approximation on counts of div2 edges, and sets the pump trim from the count difference between the vlo and vhi
// taps. It then closes the loop, declares lock after two good 32-cycle windows and flags loss of lock, and calibrates
// once more when lock has not come 2 us after the pump starts. Register read data is combinational from reg_addr.
module octaphase_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div2,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [2:0] range,
  output logic [4:0] trim,
  output logic [1:0] ratio,
  output logic [1:0] sel,
  output logic       cp_en,
  output logic       preset,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  // Sequence timing in reference cycles
  localparam int PresetCycles   = 50;
  localparam int SettleCycles   = 4;
  localparam int TrialCycles    = 16;
  localparam int GainCycles     = 32;
  localparam int LockCycles     = 32;
  localparam int WatchdogCycles = 500;

  // Mux taps
  localparam logic [1:0] SelVctrl = 2'd0;
  localparam logic [1:0] SelLow   = 2'd1;
  localparam logic [1:0] SelMid   = 2'd2;
  localparam logic [1:0] SelHigh  = 2'd3;

  typedef enum logic [3:0] {
    IDLE,
    PRESET,
    RANGE_SEARCH,
    SEARCH,
    EDGE_CHECK,
    GAIN_LOW,
    GAIN_HIGH,
    DIVIDE,
    TRACK,
    FAILED
  } state_t;

  // Reset synchronizer
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  assign ref_rst_n = ref_reset_sync[1];

  // Johnson counter on div2.
  // It takes rst_n directly, without a synchronizer of its own. From the all-zero state the first
  // div2 edge changes bit 0 alone, so a release inside the recovery window costs at most one count
  // and cannot leave an illegal state.
  logic [9:0] johnson;

  always_ff @(posedge div2 or negedge rst_n) begin
    if (!rst_n) johnson <= '0;
    else        johnson <= {johnson[8:0], ~johnson[9]};
  end

  // Johnson state into the reference domain.
  // Only one bit changes per div2 edge, so a bit caught mid-change resolves to one of two
  // neighbouring states and the two-flop sample needs no further handshake.
  logic [9:0] johnson_meta;
  logic [9:0] johnson_sync;

  always_ff @(posedge clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      johnson_meta <= '0;
      johnson_sync <= '0;
    end else begin
      johnson_meta <= johnson;
      johnson_sync <= johnson_meta;
    end
  end

  // Edges since the last reference cycle, modulo 20
  function automatic logic [4:0] johnson_index(input logic [9:0] value);
    logic [4:0] ones;
    ones = '0;
    for (int i = 0; i < 10; i++) ones = ones + {4'd0, value[i]};
    return value[9] ? 5'd20 - ones : ones;
  endfunction

  logic [4:0] phase_now;
  logic [4:0] phase_last;
  logic [4:0] edge_step;

  assign phase_now = johnson_index(johnson_sync);
  assign edge_step = (phase_now >= phase_last) ? phase_now - phase_last
                                               : phase_now + 5'd20 - phase_last;

  always_ff @(posedge clk or negedge ref_rst_n) begin
    if (!ref_rst_n) phase_last <= '0;
    else            phase_last <= phase_now;
  end

  // Registers
  logic       enable;
  logic       manual;
  logic       auto_relock;
  logic [1:0] rate;
  logic [3:0] band_preset;
  logic [2:0] range_preset;
  logic [4:0] trim_preset;
  logic [7:0] gain_constant;
  logic [7:0] gain_count;
  logic       busy;

  logic       control_write;
  logic       command_write;
  logic       recalibrate;
  logic       clear_lol;
  logic       rate_change;

  assign control_write = reg_we && (reg_addr == 3'd0);
  assign command_write = reg_we && (reg_addr == 3'd3);
  assign recalibrate   = command_write && reg_wdata[0];
  assign clear_lol     = command_write && reg_wdata[1];

  // Rate code 3 is not a divide ratio, so a write of it leaves the rate as it was
  assign rate_change = control_write && (reg_wdata[5:4] != 2'd3) && (reg_wdata[5:4] != rate);

  always_ff @(posedge clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      enable        <= 1'b1;
      manual        <= 1'b0;
      auto_relock   <= 1'b1;
      rate          <= 2'd1;
      band_preset   <= 4'd8;
      range_preset  <= 3'd3;
      trim_preset   <= 5'd14;
      gain_constant <= 8'd36;
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: begin
          enable      <= reg_wdata[0];
          manual      <= reg_wdata[1];
          auto_relock <= reg_wdata[2];
          if (reg_wdata[5:4] != 2'd3) rate <= reg_wdata[5:4];
        end
        3'd1: begin
          band_preset  <= reg_wdata[3:0];
          range_preset <= reg_wdata[6:4];
        end
        3'd2:    trim_preset   <= reg_wdata[4:0];
        3'd7:    gain_constant <= reg_wdata;
        default: ;
      endcase
    end
  end

  assign ratio = rate;

  always_comb begin
    case (reg_addr)
      3'd0:    reg_rdata = {2'b00, rate, 1'b0, auto_relock, manual, enable};
      3'd1:    reg_rdata = {1'b0, range_preset, band_preset};
      3'd2:    reg_rdata = {3'd0, trim_preset};
      3'd3:    reg_rdata = 8'd0;
      3'd4:    reg_rdata = {4'd0, busy, cal_fail, lol, lock};
      3'd5:    reg_rdata = {1'b0, range, band};
      3'd6:    reg_rdata = gain_count;
      default: reg_rdata = gain_constant;
    endcase
  end

  // Count targets
  logic [4:0]  divide_ratio;
  logic [9:0]  trial_target;
  logic [9:0]  range_target;
  logic [9:0]  lock_target;

  always_comb begin
    case (rate)
      2'd0:    divide_ratio = 5'd14;
      2'd2:    divide_ratio = 5'd18;
      default: divide_ratio = 5'd16;
    endcase
  end

  // Band 8 on vmid must pass the band target by N/8 counts (1 to 1.6%), so at the range kept the target
  // lies a little below band 8, in the middle of the band set
  assign trial_target = {2'b00, divide_ratio, 3'b000};
  assign range_target = trial_target + 10'(divide_ratio >> 3);
  assign lock_target  = {1'b0, divide_ratio, 4'b0000};

  // Sequencer state
  state_t      state;
  logic [5:0]  timer;
  logic [9:0]  edge_count;
  logic [2:0]  range_code;
  logic [2:0]  range_bit;
  logic [1:0]  search_bit;
  logic        final_trial;
  logic [3:0]  search_band;
  logic [9:0]  count_lower;
  logic [9:0]  count_upper;
  logic        check_high;
  logic        range_raised;
  logic        range_lowered;
  logic [9:0]  count_vlo;
  logic [13:0] remainder;
  logic [8:0]  quotient;
  logic [3:0]  divide_step;
  logic        window_good_last;
  logic        lol_armed;
  logic [8:0]  watchdog;
  logic        retried;

  // Window arithmetic
  logic [5:0]  window_length;
  logic        window_open;
  logic        window_end;
  logic [9:0]  window_count;

  assign window_length = (state == RANGE_SEARCH || state == SEARCH || state == EDGE_CHECK) ? 6'(TrialCycles) :
                         (state == TRACK) ? 6'(LockCycles) : 6'(GainCycles);
  assign window_open   = timer >= 6'(SettleCycles);
  assign window_end    = timer == 6'(SettleCycles) + window_length - 6'd1;
  assign window_count  = edge_count + {5'd0, edge_step};

  function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
    return (a >= b) ? a - b : b - a;
  endfunction

  // Range search and edge band decisions
  logic        range_reached;
  logic [2:0]  range_kept;
  logic [2:0]  range_next;
  logic        range_done;
  logic        edge_short;
  logic        range_last;
  logic        range_reversal;

  assign range_reached  = window_count >= range_target;
  assign range_kept     = range_reached ? range_code : range;
  assign edge_short     = check_high ? (window_count < trial_target) : (window_count > trial_target);
  assign range_last     = check_high ? (range == 3'd7) : (range == 3'd0);
  assign range_reversal = check_high ? range_lowered : range_raised;

  // range_kept is the code built from the trials that fell short. After the last bit the code above it was
  // tried and reached the target, unless it is 7 (every trial short) or 0 (every trial reached, so code 0
  // gets a trial of its own).
  always_comb begin
    if (range_bit == 3'd0) begin
      range_done = 1'b1;
      range_next = range_reached ? 3'd0 : 3'd1;
    end else if (range_bit != 3'd1 || range_kept == 3'd0) begin
      range_done = 1'b0;
      range_next = range_kept | (range_bit >> 1);
    end else begin
      range_done = 1'b1;
      range_next = (range_kept == 3'd7) ? 3'd7 : range_kept + 3'd1;
    end
  end

  // Band search decisions
  logic        too_fast;
  logic [3:0]  accepted_band;
  logic [9:0]  final_lower;
  logic [9:0]  final_upper;
  logic [3:0]  chosen_band;
  logic [9:0]  chosen_count;

  assign too_fast      = window_count > trial_target;
  assign accepted_band = too_fast ? search_band : band;
  assign final_lower   = (band == search_band) ? window_count : count_lower;
  assign final_upper   = (band == search_band) ? count_upper : window_count;

  always_comb begin
    if (!final_trial) begin
      chosen_band  = 4'd15;
      chosen_count = window_count;
    end else if (distance(final_lower, trial_target) <= distance(final_upper, trial_target)) begin
      chosen_band  = search_band;
      chosen_count = final_lower;
    end else begin
      chosen_band  = search_band + 4'd1;
      chosen_count = final_upper;
    end
  end

  // Gain and trim arithmetic
  logic [10:0] gain_difference;
  logic [7:0]  gain_value;
  logic [12:0] gain_product;
  logic [16:0] divisor_shifted;
  logic        subtract;
  logic [8:0]  quotient_next;

  assign gain_difference = {1'b0, window_count} - {1'b0, count_vlo};
  assign gain_value      = gain_difference[10] ? 8'd0 :
                           (gain_difference[9:8] != 2'b00) ? 8'd255 : gain_difference[7:0];
  assign gain_product    = {5'd0, gain_constant} * {8'd0, divide_ratio};

  // Rounded quotient: trim + 1 = floor((2*C*N + D) / (2*D))
  assign divisor_shifted = {8'd0, gain_count, 1'b0} << divide_step;
  assign subtract        = {3'd0, remainder} >= divisor_shifted;
  assign quotient_next   = quotient | (subtract ? 9'(1) << divide_step : 9'd0);

  // Lock windows
  logic [9:0]  lock_error;
  logic        window_good;
  logic        window_bad;
  logic        lock_now;
  logic        watchdog_expired;

  assign lock_error       = distance(window_count, lock_target);
  assign window_good      = lock_error <= 10'd1;
  assign window_bad       = lock_error >= 10'd4;
  assign lock_now         = window_end && !lock && window_good && window_good_last;
  assign watchdog_expired = !lol_armed && (watchdog == 9'(WatchdogCycles - 1)) && !lock_now;

  assign busy = (state != IDLE) && (state != TRACK) && (state != FAILED);

  // Sequencer
  always_ff @(posedge clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      edge_count       <= '0;
      range_code       <= '0;
      range_bit        <= '0;
      search_bit       <= '0;
      final_trial      <= 1'b0;
      search_band      <= '0;
      count_lower      <= '0;
      count_upper      <= '0;
      check_high       <= 1'b0;
      range_raised     <= 1'b0;
      range_lowered    <= 1'b0;
      count_vlo        <= '0;
      remainder        <= '0;
      quotient         <= '0;
      divide_step      <= '0;
      window_good_last <= 1'b0;
      lol_armed        <= 1'b0;
      watchdog         <= '0;
      retried          <= 1'b0;
      gain_count       <= '0;
      band             <= 4'd8;
      range            <= 3'd3;
      trim             <= 5'd14;
      sel              <= SelMid;
      cp_en            <= 1'b0;
      preset           <= 1'b1;
      lock             <= 1'b0;
      lol              <= 1'b0;
      cal_fail         <= 1'b0;
    end else begin
      if (clear_lol) lol <= 1'b0;

      timer      <= timer + 6'd1;
      edge_count <= (window_open && !window_end) ? window_count : 10'd0;

      if (!enable) begin
        // Parked with the filter preset
        state  <= IDLE;
        band   <= band_preset;
        range  <= range_preset;
        trim   <= trim_preset;
        sel    <= SelMid;
        cp_en  <= 1'b0;
        preset <= 1'b1;
        lock   <= 1'b0;

      end else if (state == IDLE || recalibrate || rate_change) begin
        // Calibration start. Loss of lock stays disarmed until this calibration locks, because
        // the phase error left by a rate change would otherwise trip it and restart forever.
        state     <= PRESET;
        timer     <= '0;
        band      <= band_preset;
        range     <= range_preset;
        trim      <= trim_preset;
        sel       <= SelMid;
        cp_en     <= 1'b0;
        preset    <= 1'b1;
        lock      <= 1'b0;
        cal_fail  <= 1'b0;
        lol_armed <= 1'b0;
        retried   <= 1'b0;

      end else begin
        case (state)
          // Bias wait with the filter preset, then the range search or the manual codes
          PRESET: begin
            if (timer == 6'(PresetCycles - 1)) begin
              timer <= '0;
              if (manual) begin
                state            <= TRACK;
                sel              <= SelVctrl;
                preset           <= 1'b0;
                cp_en            <= 1'b1;
                window_good_last <= 1'b0;
                watchdog         <= '0;
              end else begin
                state         <= RANGE_SEARCH;
                range         <= 3'b100;
                range_code    <= '0;
                range_bit     <= 3'b100;
                band          <= 4'b1000;
                range_raised  <= 1'b0;
                range_lowered <= 1'b0;
              end
            end
          end

          // Band 8 on vmid, successive approximation from the top bit for the smallest code that
          // reaches the range target. Code 0 is tried last, and only when every other trial reached it.
          RANGE_SEARCH: begin
            if (window_end) begin
              timer      <= '0;
              range      <= range_next;
              range_code <= range_kept;
              range_bit  <= range_bit >> 1;
              if (range_done) begin
                state       <= SEARCH;
                search_bit  <= 2'd3;
                final_trial <= 1'b0;
                search_band <= '0;
              end
            end
          end

          // Successive approximation, then the neighbour trial
          SEARCH: begin
            if (window_end) begin
              timer <= '0;
              if (!final_trial && search_bit != 2'd0) begin
                search_band <= accepted_band;
                search_bit  <= search_bit - 2'd1;
                band        <= accepted_band | (4'b0001 << (search_bit - 2'd1));
              end else if (!final_trial && !too_fast && band != 4'd15) begin
                search_band <= accepted_band;
                count_lower <= window_count;
                final_trial <= 1'b1;
                band        <= band + 4'd1;
              end else if (!final_trial && too_fast) begin
                count_upper <= window_count;
                final_trial <= 1'b1;
                band        <= search_band;
              end else begin
                band <= chosen_band;
                if (chosen_band == 4'd15 && chosen_count < trial_target) begin
                  state      <= EDGE_CHECK;
                  check_high <= 1'b1;
                  sel        <= SelHigh;
                end else if (chosen_band == 4'd0 && chosen_count > trial_target) begin
                  state      <= EDGE_CHECK;
                  check_high <= 1'b0;
                  sel        <= SelLow;
                end else begin
                  state <= GAIN_LOW;
                  sel   <= SelLow;
                end
              end
            end
          end

          // Edge band at the end of the tuning window. Short of the target, the search runs again
          // one range further out. A step back would only repeat the two ranges already tried, so
          // then we keep the edge band and leave it to the watchdog.
          EDGE_CHECK: begin
            if (window_end) begin
              timer <= '0;
              if (edge_short && range_last) begin
                state    <= FAILED;
                sel      <= SelMid;
                cal_fail <= 1'b1;
              end else if (edge_short && !range_reversal) begin
                state       <= SEARCH;
                sel         <= SelMid;
                band        <= 4'b1000;
                search_bit  <= 2'd3;
                final_trial <= 1'b0;
                search_band <= '0;
                if (check_high) begin
                  range        <= range + 3'd1;
                  range_raised <= 1'b1;
                end else begin
                  range         <= range - 3'd1;
                  range_lowered <= 1'b1;
                end
              end else begin
                state <= GAIN_LOW;
                sel   <= SelLow;
              end
            end
          end

          GAIN_LOW: begin
            if (window_end) begin
              timer     <= '0;
              count_vlo <= window_count;
              state     <= GAIN_HIGH;
              sel       <= SelHigh;
            end
          end

          GAIN_HIGH: begin
            if (window_end) begin
              timer      <= '0;
              gain_count <= gain_value;
              sel        <= SelMid;
              if (gain_value < 8'd16) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state       <= DIVIDE;
                remainder   <= {gain_product, 1'b0} + {6'd0, gain_value};
                quotient    <= '0;
                divide_step <= 4'd8;
              end
            end
          end

          // Restoring division, one quotient bit a cycle
          DIVIDE: begin
            quotient <= quotient_next;
            if (subtract) remainder <= remainder - divisor_shifted[13:0];
            divide_step <= divide_step - 4'd1;
            if (divide_step == 4'd0) begin
              timer <= '0;
              if (quotient_next == 9'd0 || quotient_next > 9'd32) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state            <= TRACK;
                trim             <= 5'(quotient_next - 9'd1);
                sel              <= SelVctrl;
                preset           <= 1'b0;
                cp_en            <= 1'b1;
                window_good_last <= 1'b0;
                watchdog         <= '0;
              end
            end
          end

          // Closed loop, back-to-back windows after the first settle. The watchdog counts from the
          // pump's start until this calibration first locks.
          TRACK: begin
            if (watchdog_expired) begin
              timer   <= '0;
              sel     <= SelMid;
              cp_en   <= 1'b0;
              preset  <= 1'b1;
              retried <= 1'b1;
              if (retried) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state <= PRESET;
                band  <= band_preset;
                range <= range_preset;
                trim  <= trim_preset;
              end
            end else begin
              if (!lol_armed) watchdog <= watchdog + 9'd1;
              if (window_end) begin
                timer            <= 6'(SettleCycles);
                window_good_last <= window_good;
                if (lol_armed && window_bad) begin
                  lol  <= 1'b1;
                  lock <= 1'b0;
                  if (auto_relock) begin
                    state     <= PRESET;
                    timer     <= '0;
                    band      <= band_preset;
                    range     <= range_preset;
                    trim      <= trim_preset;
                    sel       <= SelMid;
                    cp_en     <= 1'b0;
                    preset    <= 1'b1;
                    lol_armed <= 1'b0;
                  end
                end else if (lock_now) begin
                  lock      <= 1'b1;
                  lol_armed <= 1'b1;
                  retried   <= 1'b0;
                end
              end
            end
          end

          // Held until a recalibrate command
          FAILED: begin
            timer <= '0;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
