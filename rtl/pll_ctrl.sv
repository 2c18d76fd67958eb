// ----------------------------------------------------------------------------
// pll_ctrl.sv          Clock PLL sequencer, calibration and registers
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pll_ctrl #(
    parameter int N0            = 25,   // trim count step at the nominal gain
    parameter int BIAS_CYCLES   = 16,   // logic cycles, 0.256 us
    parameter int SETTLE_CYCLES = 6,    // logic cycles before each window
    parameter int ACQUIRE_LIMIT = 250   // logic cycles, 4.000 us
) (
    input  logic       clk_ref,    // 125 MHz reference
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       reg_we,     // register port, sampled on rising clk_ref
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       fbi,        // 125 MHz feedback from div4, asynchronous
    input  logic       fbq,        // fbi delayed by 90 degrees
    input  logic       late,       // phase-window flags from pfd, asynchronous levels
    input  logic       early,
    output logic       en,         // bias enable
    output logic       rst_div,    // divide-by-four reset, high to reset
    output logic [3:0] band,       // band 0 is the highest frequency
    output logic       mode,       // 0 dual-tank, 1 fallback
    output logic [5:0] kp,
    output logic [4:0] ki,
    output logic [1:0] preset_p,   // 00 released, 01 vp_lo, 10 vcm, 11 vp_hi
    output logic [1:0] preset_i,   // 00 released, 01 v_lo, 10 v_mid, 11 v_hi
    output logic       lock,
    output logic       loss_of_lock,
    output logic       cal_fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [9:0]  CAL_TARGET      = 10'd512;   // 128 reference cycles at 4.000 GHz
    localparam logic [9:0]  LOCK_TARGET     = 10'd256;   // 64 reference cycles
    localparam logic [9:0]  CAL_TOLERANCE   = 10'd5;
    localparam logic [9:0]  LOCK_TOLERANCE  = 10'd4;
    localparam logic [7:0]  CAL_WINDOW      = 8'd64;     // logic cycles
    localparam logic [7:0]  LOCK_WINDOW     = 8'd32;
    localparam logic [4:0]  CLEAN_TO_LOCK   = 5'd31;     // 32 clean cycles
    localparam logic [5:0]  FLAGS_TO_LOSE   = 6'd4;      // flagged cycles in the last 32
    localparam logic [3:0]  BAND_START      = 4'd8;
    localparam logic [5:0]  KP_NOMINAL      = 6'd32;
    localparam logic [5:0]  KP_MIN          = 6'd8;
    localparam logic [4:0]  KI_NOMINAL      = 5'd16;
    localparam logic [11:0] TRIM_NUMERATOR  = 12'(64 * N0);          // 2 * 32 * n0, for rounding
    localparam logic [10:0] DN_MIN          = 11'((N0 + 3) / 4);     // dn below n0/4 fails
    localparam logic [7:0]  BIAS_LAST       = 8'(BIAS_CYCLES - 1);
    localparam logic [7:0]  SETTLE          = 8'(SETTLE_CYCLES);
    localparam logic [7:0]  CAL_LAST        = SETTLE + CAL_WINDOW - 8'd1;
    localparam logic [7:0]  ACQUIRE_LAST    = 8'(ACQUIRE_LIMIT - 1);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        BIAS    = 3'd1,
        SEARCH  = 3'd2,
        TRIM    = 3'd3,
        ACQUIRE = 3'd4,
        LOCKED  = 3'd5,
        HOLD    = 3'd6
    } state_t;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    function automatic logic [2:0] gray_increment(input logic [2:0] gray);
        logic [2:0] binary;
        binary = gray_to_binary(gray) + 3'd1;
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [4:0] gray_step(input logic [2:0] later, input logic [2:0] earlier);
        return {2'b00, gray_to_binary(later) - gray_to_binary(earlier)};
    endfunction

    function automatic logic [9:0] distance(input logic [9:0] count, input logic [9:0] target);
        return (count > target) ? count - target : target - count;
    endfunction

    function automatic logic [3:0] count_error(input logic [9:0] count, input logic [9:0] target);
        logic signed [10:0] difference;
        difference = $signed({1'b0, count}) - $signed({1'b0, target});
        if (difference > 11'sd7)
            return 4'd7;
        else if (difference < -11'sd8)
            return 4'd8;
        else
            return 4'(difference);
    endfunction

    // ------------------------------------------------------------------------
    // Reset synchroniser and logic clock
    // ------------------------------------------------------------------------
    logic [1:0] reset_pipe;
    logic       reset_n;
    logic       clk_logic;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // clk_logic is a generated clock (clk_ref / 2) from this flop
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n)
            clk_logic <= 1'b0;
        else
            clk_logic <= ~clk_logic;

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------
    logic       ctrl_enable;
    logic       ctrl_mode;
    logic       ctrl_relock;
    logic       start_toggle;
    logic       clear_toggle;
    logic [3:0] band_override;
    logic       band_override_en;
    logic [5:0] kp_override;
    logic       kp_override_en;
    logic [4:0] ki_override;
    logic       ki_override_en;

    // Start and clear are toggles, so a one-cycle write is never missed by
    // the slower logic clock.
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            ctrl_enable      <= 1'b1;
            ctrl_mode        <= 1'b0;
            ctrl_relock      <= 1'b1;
            start_toggle     <= 1'b0;
            clear_toggle     <= 1'b0;
            band_override    <= BAND_START;
            band_override_en <= 1'b0;
            kp_override      <= KP_NOMINAL;
            kp_override_en   <= 1'b0;
            ki_override      <= KI_NOMINAL;
            ki_override_en   <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                3'd0: begin
                    ctrl_enable <= reg_wdata[0];
                    ctrl_mode   <= reg_wdata[1];
                    ctrl_relock <= reg_wdata[2];
                    if (reg_wdata[3])
                        start_toggle <= ~start_toggle;
                    if (reg_wdata[4])
                        clear_toggle <= ~clear_toggle;
                end
                3'd1: begin
                    band_override    <= reg_wdata[3:0];
                    band_override_en <= reg_wdata[7];
                end
                3'd2: begin
                    kp_override    <= reg_wdata[5:0];
                    kp_override_en <= reg_wdata[7];
                end
                3'd3: begin
                    ki_override    <= reg_wdata[4:0];
                    ki_override_en <= reg_wdata[7];
                end
                default: ;
            endcase
        end

    // ------------------------------------------------------------------------
    // Feedback edge counters
    // ------------------------------------------------------------------------
    // One 3-bit Gray counter for each edge of fbi and fbq. A counter moves at
    // most twice in a logic cycle at 4.7 GHz, well inside its modulus of 8.
    logic [2:0] gray_fbi_rise;
    logic [2:0] gray_fbi_fall;
    logic [2:0] gray_fbq_rise;
    logic [2:0] gray_fbq_fall;

    always_ff @(posedge fbi or negedge reset_n)
        if (!reset_n)
            gray_fbi_rise <= 3'b000;
        else
            gray_fbi_rise <= gray_increment(gray_fbi_rise);

    always_ff @(negedge fbi or negedge reset_n)
        if (!reset_n)
            gray_fbi_fall <= 3'b000;
        else
            gray_fbi_fall <= gray_increment(gray_fbi_fall);

    always_ff @(posedge fbq or negedge reset_n)
        if (!reset_n)
            gray_fbq_rise <= 3'b000;
        else
            gray_fbq_rise <= gray_increment(gray_fbq_rise);

    always_ff @(negedge fbq or negedge reset_n)
        if (!reset_n)
            gray_fbq_fall <= 3'b000;
        else
            gray_fbq_fall <= gray_increment(gray_fbq_fall);

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------
    logic [11:0] edge_sync;
    logic [11:0] edge_now;
    logic [11:0] edge_before;
    logic [1:0]  late_sync;
    logic [1:0]  early_sync;
    logic [4:0]  edge_step;
    logic        flagged;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            edge_sync   <= '0;
            edge_now    <= '0;
            edge_before <= '0;
            late_sync   <= 2'b00;
            early_sync  <= 2'b00;
        end else begin
            edge_sync   <= {gray_fbi_rise, gray_fbi_fall, gray_fbq_rise, gray_fbq_fall};
            edge_now    <= edge_sync;
            edge_before <= edge_now;
            late_sync   <= {late_sync[0], late};
            early_sync  <= {early_sync[0], early};
        end

    // edges of all four kinds in the last logic cycle
    assign edge_step = gray_step(edge_now[11:9], edge_before[11:9])
                     + gray_step(edge_now[8:6],  edge_before[8:6])
                     + gray_step(edge_now[5:3],  edge_before[5:3])
                     + gray_step(edge_now[2:0],  edge_before[2:0]);

    assign flagged = late_sync[1] | early_sync[1];

    // ------------------------------------------------------------------------
    // Sequencer registers
    // ------------------------------------------------------------------------
    state_t      state,              next_state;
    logic [2:0]  step,               next_step;
    logic [7:0]  timer,              next_timer;
    logic [9:0]  window_count,       next_window_count;
    logic [3:0]  band_cal,           next_band_cal;
    logic [3:0]  sar_result,         next_sar_result;
    logic        sar_kept,           next_sar_kept;
    logic [9:0]  fast_count,         next_fast_count;
    logic [9:0]  slow_count,         next_slow_count;
    logic [9:0]  low_count,          next_low_count;
    logic [11:0] divide_remainder,   next_divide_remainder;
    logic [10:0] divide_divisor,     next_divide_divisor;
    logic [6:0]  divide_quotient,    next_divide_quotient;
    logic [5:0]  kp_trim,            next_kp_trim;
    logic [4:0]  clean_count,        next_clean_count;
    logic [31:0] flag_history,       next_flag_history;
    logic [5:0]  flag_count,         next_flag_count;
    logic        lock_flag,          next_lock_flag;
    logic        loss_flag,          next_loss_flag;
    logic        fail_flag,          next_fail_flag;
    logic        mode_active,        next_mode_active;
    logic        start_seen,         next_start_seen;
    logic        clear_seen,         next_clear_seen;
    logic [3:0]  last_error,         next_last_error;

    // ------------------------------------------------------------------------
    // Window arithmetic
    // ------------------------------------------------------------------------
    logic [10:0] window_wide;
    logic [9:0]  window_sum;
    logic [3:0]  trial_bit;
    logic [3:0]  trial_result;
    logic        trial_kept;
    logic [3:0]  fifth_band;
    logic [3:0]  candidate_band;
    logic [9:0]  candidate_count;
    logic        fifth_nearer;
    logic [3:0]  chosen_band;
    logic [9:0]  chosen_count;
    logic signed [10:0] trim_step;
    logic [17:0] divide_shifted;
    logic [9:0]  trim_magnitude;
    logic [2:0]  divide_bit;
    logic        divide_last;
    logic [11:0] divide_less;
    logic        quotient_wide;
    logic [5:0]  quotient_low;
    logic [30:0] history_kept;
    logic [6:0]  quotient_done;
    logic [5:0]  flag_count_after;

    // counts saturate, so a runaway oscillator cannot wrap into range
    assign window_wide = {1'b0, window_count} + {6'b0, edge_step};
    assign window_sum  = window_wide[10] ? 10'h3ff : window_wide[9:0];

    // binary search, MSB first: a count above 512 is too fast, so the bit stays
    assign trial_bit    = 4'b1000 >> step;
    assign trial_kept   = window_sum > CAL_TARGET;
    assign trial_result = trial_kept ? band_cal : sar_result;

    // The last kept trial is the result and the last dropped one is result + 1,
    // so the fifth window re-reads result + 1 after the presets have settled.
    // With no trial kept, band 0 has never been read and is read instead.
    assign fifth_band = !(sar_kept || trial_kept) ? 4'd0
                      : (trial_result == 4'd15)  ? 4'd15
                      :                            trial_result + 4'd1;

    assign candidate_band  = sar_kept ? sar_result : 4'd1;
    assign candidate_count = sar_kept ? fast_count : slow_count;
    assign fifth_nearer    = distance(window_sum, CAL_TARGET) < distance(candidate_count, CAL_TARGET);
    assign chosen_band     = fifth_nearer ? band_cal : candidate_band;
    assign chosen_count    = fifth_nearer ? window_sum : candidate_count;

    // Kp = round(32 * n0 / dn) by restoring division, one quotient bit a cycle
    assign trim_step      = $signed({1'b0, window_sum}) - $signed({1'b0, low_count});
    assign divide_shifted = {7'b0, divide_divisor} << divide_bit;
    assign quotient_done  = ({6'b0, divide_remainder} >= divide_shifted)
                          ? divide_quotient | (7'd1 << divide_bit) : divide_quotient;

    // Part-selects that the sequencer reads are taken here, outside
    // always_comb, because Icarus cannot make a process sensitive to part of
    // a vector.
    assign trim_magnitude = trim_step[9:0];
    assign divide_bit     = 3'd6 - timer[2:0];
    assign divide_last    = timer[2:0] == 3'd6;
    assign divide_less    = divide_shifted[11:0];
    assign quotient_wide  = quotient_done[6];
    assign quotient_low   = quotient_done[5:0];
    assign history_kept   = flag_history[30:0];

    assign flag_count_after = flag_count + {5'b0, flagged} - {5'b0, flag_history[31]};

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    always_comb begin
        next_state            = state;
        next_step             = step;
        next_timer            = timer + 8'd1;
        next_window_count     = window_count;
        next_band_cal         = band_cal;
        next_sar_result       = sar_result;
        next_sar_kept         = sar_kept;
        next_fast_count       = fast_count;
        next_slow_count       = slow_count;
        next_low_count        = low_count;
        next_divide_remainder = divide_remainder;
        next_divide_divisor   = divide_divisor;
        next_divide_quotient  = divide_quotient;
        next_kp_trim          = kp_trim;
        next_clean_count      = clean_count;
        next_flag_history     = flag_history;
        next_flag_count       = flag_count;
        next_lock_flag        = lock_flag;
        next_loss_flag        = loss_flag;
        next_fail_flag        = fail_flag;
        next_mode_active      = mode_active;
        next_start_seen       = start_seen;
        next_clear_seen       = clear_seen;
        next_last_error       = last_error;

        if (state != ACQUIRE)
            next_clean_count = 5'd0;

        // calibration windows
        if ((state == SEARCH || (state == TRIM && step != 3'd2)) && timer >= SETTLE)
            next_window_count = window_sum;

        case (state)
            IDLE, HOLD:
                next_timer = timer;

            BIAS:
                if (timer == BIAS_LAST) begin
                    next_timer        = 8'd0;
                    next_window_count = 10'd0;
                    next_step         = 3'd0;
                    if (band_override_en && kp_override_en)
                        next_state = ACQUIRE;
                    else if (band_override_en)
                        next_state = TRIM;
                    else begin
                        next_state      = SEARCH;
                        next_band_cal   = BAND_START;
                        next_sar_result = 4'd0;
                        next_sar_kept   = 1'b0;
                    end
                end

            SEARCH:
                if (timer == CAL_LAST) begin
                    next_timer        = 8'd0;
                    next_window_count = 10'd0;
                    next_last_error   = count_error(window_sum, CAL_TARGET);
                    if (step != 3'd4) begin
                        next_sar_result = trial_result;
                        next_sar_kept   = sar_kept || trial_kept;
                        if (trial_kept)
                            next_fast_count = window_sum;
                        else
                            next_slow_count = window_sum;
                        next_step     = step + 3'd1;
                        next_band_cal = (step == 3'd3) ? fifth_band : trial_result | (trial_bit >> 1);
                    end else begin
                        next_band_cal = chosen_band;
                        next_step     = 3'd0;
                        if (distance(chosen_count, CAL_TARGET) > CAL_TOLERANCE) begin
                            next_state     = HOLD;
                            next_fail_flag = 1'b1;
                        end else if (kp_override_en)
                            next_state = ACQUIRE;
                        else
                            next_state = TRIM;
                    end
                end

            TRIM:
                case (step)
                    3'd0:
                        if (timer == CAL_LAST) begin
                            next_timer        = 8'd0;
                            next_window_count = 10'd0;
                            next_last_error   = count_error(window_sum, CAL_TARGET);
                            next_low_count    = window_sum;
                            next_step         = 3'd1;
                        end
                    3'd1:
                        if (timer == CAL_LAST) begin
                            next_timer        = 8'd0;
                            next_window_count = 10'd0;
                            next_last_error   = count_error(window_sum, CAL_TARGET);
                            if (trim_step < $signed(DN_MIN)) begin
                                next_step      = 3'd0;
                                next_state     = HOLD;
                                next_fail_flag = 1'b1;
                            end else begin
                                next_step             = 3'd2;
                                next_divide_remainder = TRIM_NUMERATOR + {2'b0, trim_magnitude};
                                next_divide_divisor   = {trim_magnitude, 1'b0};
                                next_divide_quotient  = 7'd0;
                            end
                        end
                    default: begin
                        next_divide_quotient = quotient_done;
                        if (quotient_done != divide_quotient)
                            next_divide_remainder = divide_remainder - divide_less;
                        if (divide_last) begin
                            next_timer = 8'd0;
                            next_step  = 3'd0;
                            if (quotient_done < {1'b0, KP_MIN}) begin
                                next_kp_trim   = KP_MIN;
                                next_state     = HOLD;
                                next_fail_flag = 1'b1;
                            end else if (quotient_wide) begin
                                next_kp_trim   = 6'd63;
                                next_state     = HOLD;
                                next_fail_flag = 1'b1;
                            end else begin
                                next_kp_trim = quotient_low;
                                next_state   = ACQUIRE;
                            end
                        end
                    end
                endcase

            ACQUIRE:
                if (flagged)
                    next_clean_count = 5'd0;
                else if (clean_count == CLEAN_TO_LOCK) begin
                    next_state        = LOCKED;
                    next_lock_flag    = 1'b1;
                    next_timer        = 8'd0;
                    next_window_count = 10'd0;
                    next_flag_history = 32'd0;
                    next_flag_count   = 6'd0;
                end else
                    next_clean_count = clean_count + 5'd1;

            LOCKED: begin
                next_window_count = window_sum;
                next_flag_history = {history_kept, flagged};
                next_flag_count   = flag_count_after;
                if (timer == LOCK_WINDOW - 8'd1) begin
                    next_timer        = 8'd0;
                    next_window_count = 10'd0;
                    next_last_error   = count_error(window_sum, LOCK_TARGET);
                end
                if (flag_count_after >= FLAGS_TO_LOSE
                    || (timer == LOCK_WINDOW - 8'd1 && distance(window_sum, LOCK_TARGET) > LOCK_TOLERANCE)) begin
                    next_lock_flag = 1'b0;
                    next_loss_flag = 1'b1;
                    next_timer     = 8'd0;
                    if (ctrl_relock) begin
                        next_state   = BIAS;
                        next_kp_trim = KP_NOMINAL;
                    end else
                        next_state = HOLD;
                end
            end

            default:
                next_state = IDLE;
        endcase

        // acquisition timeout
        if (state == ACQUIRE && next_state == ACQUIRE && timer == ACQUIRE_LAST) begin
            next_state     = HOLD;
            next_fail_flag = 1'b1;
        end

        // loss-of-lock clear
        if (clear_toggle != clear_seen) begin
            next_clear_seen = clear_toggle;
            next_loss_flag  = 1'b0;
        end

        // Power-down, start and mode change override every state
        if (!ctrl_enable) begin
            next_state       = IDLE;
            next_lock_flag   = 1'b0;
            next_mode_active = ctrl_mode;
            next_start_seen  = start_toggle;
        end else if (state == IDLE || start_toggle != start_seen || ctrl_mode != mode_active) begin
            next_state       = BIAS;
            next_timer       = 8'd0;
            next_step        = 3'd0;
            next_kp_trim     = KP_NOMINAL;
            next_lock_flag   = 1'b0;
            next_loss_flag   = 1'b0;
            next_fail_flag   = 1'b0;
            next_mode_active = ctrl_mode;
            next_start_seen  = start_toggle;
        end
    end

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            state            <= IDLE;
            step             <= 3'd0;
            timer            <= 8'd0;
            window_count     <= 10'd0;
            band_cal         <= BAND_START;
            sar_result       <= 4'd0;
            sar_kept         <= 1'b0;
            fast_count       <= 10'd0;
            slow_count       <= 10'd0;
            low_count        <= 10'd0;
            divide_remainder <= 12'd0;
            divide_divisor   <= 11'd0;
            divide_quotient  <= 7'd0;
            kp_trim          <= KP_NOMINAL;
            clean_count      <= 5'd0;
            flag_history     <= 32'd0;
            flag_count       <= 6'd0;
            lock_flag        <= 1'b0;
            loss_flag        <= 1'b0;
            fail_flag        <= 1'b0;
            mode_active      <= 1'b0;
            start_seen       <= 1'b0;
            clear_seen       <= 1'b0;
            last_error       <= 4'd0;
        end else begin
            state            <= next_state;
            step             <= next_step;
            timer            <= next_timer;
            window_count     <= next_window_count;
            band_cal         <= next_band_cal;
            sar_result       <= next_sar_result;
            sar_kept         <= next_sar_kept;
            fast_count       <= next_fast_count;
            slow_count       <= next_slow_count;
            low_count        <= next_low_count;
            divide_remainder <= next_divide_remainder;
            divide_divisor   <= next_divide_divisor;
            divide_quotient  <= next_divide_quotient;
            kp_trim          <= next_kp_trim;
            clean_count      <= next_clean_count;
            flag_history     <= next_flag_history;
            flag_count       <= next_flag_count;
            lock_flag        <= next_lock_flag;
            loss_flag        <= next_loss_flag;
            fail_flag        <= next_fail_flag;
            mode_active      <= next_mode_active;
            start_seen       <= next_start_seen;
            clear_seen       <= next_clear_seen;
            last_error       <= next_last_error;
        end

    // ------------------------------------------------------------------------
    // Analog controls
    // ------------------------------------------------------------------------
    // Every control is a flop loaded from the next state, so codes change on
    // the same edge as the state and never glitch.
    logic [5:0] kp_use;
    logic [4:0] ki_base;
    logic [4:0] ki_double;
    logic [1:0] preset_p_next;
    logic [1:0] preset_i_next;

    logic [6:0] ki_half;

    // Ki = min(31, (Kp + 1) / 2), doubled to at most 31 while acquiring
    assign kp_use    = kp_override_en ? kp_override : next_kp_trim;
    assign ki_half   = ({1'b0, kp_use} + 7'd1) >> 1;
    assign ki_base   = ki_override_en ? ki_override
                     : (ki_half > 7'd31) ? 5'd31 : ki_half[4:0];
    assign ki_double = (ki_base > 5'd15) ? 5'd31 : {ki_base[3:0], 1'b0};

    always_comb begin
        preset_p_next = 2'b00;
        preset_i_next = 2'b00;
        case (next_state)
            IDLE, BIAS, SEARCH: begin
                preset_p_next = 2'b10;
                preset_i_next = 2'b10;
            end
            TRIM: begin
                preset_i_next = 2'b10;
                case (next_step)
                    3'd0:    preset_p_next = 2'b01;
                    3'd1:    preset_p_next = 2'b11;
                    default: preset_p_next = 2'b10;
                endcase
            end
            default: ;
        endcase
    end

    // The pumps stay off while the presets hold the filter. Off-frequency
    // feedback would otherwise keep one pump on for half of every beat and
    // pull the preset nodes through the ladder's source resistance, which
    // biases every counting window.
    logic pumps_on;
    assign pumps_on = next_state == ACQUIRE || next_state == LOCKED || next_state == HOLD;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) begin
            en       <= 1'b0;
            rst_div  <= 1'b1;
            band     <= BAND_START;
            mode     <= 1'b0;
            kp       <= 6'd0;
            ki       <= 5'd0;
            preset_p <= 2'b10;
            preset_i <= 2'b10;
        end else begin
            en       <= next_state != IDLE;
            rst_div  <= next_state == IDLE || next_state == BIAS;
            band     <= band_override_en ? band_override : next_band_cal;
            mode     <= next_mode_active;
            kp       <= pumps_on ? kp_use : 6'd0;
            ki       <= !pumps_on ? 5'd0 : next_state == ACQUIRE ? ki_double : ki_base;
            preset_p <= preset_p_next;
            preset_i <= preset_i_next;
        end

    assign lock         = lock_flag;
    assign loss_of_lock = loss_flag;
    assign cal_fail     = fail_flag;

    // ------------------------------------------------------------------------
    // Register read
    // ------------------------------------------------------------------------
    always_comb
        case (reg_addr)
            3'd0:    reg_rdata = {5'b0, ctrl_relock, ctrl_mode, ctrl_enable};
            3'd1:    reg_rdata = {band_override_en, 3'b0, band_override};
            3'd2:    reg_rdata = {kp_override_en, 1'b0, kp_override};
            3'd3:    reg_rdata = {ki_override_en, 2'b0, ki_override};
            3'd4:    reg_rdata = {1'b0, state, mode, fail_flag, loss_flag, lock_flag};
            3'd5:    reg_rdata = {last_error, band};
            3'd6:    reg_rdata = {2'b0, kp};
            default: reg_rdata = {3'b0, ki};
        endcase

    // reserved write bit
    logic unused_wdata;
    assign unused_wdata = reg_wdata[6];

endmodule
