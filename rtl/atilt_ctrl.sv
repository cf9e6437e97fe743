// =============================================================================
// atilt_ctrl.sv        start-up sequencer, band search, trim and lock
// =============================================================================
`timescale 1ns / 1ps

module atilt_ctrl #(
    parameter int BIAS_CYCLES          = 30,
    parameter int SETTLE_CYCLES        = 8,
    parameter int COUNT_CYCLES         = 32,
    parameter int CHOICE_COUNT_CYCLES  = 64,
    parameter int TRIM_STEPS           = 6,
    parameter int TRIM_WAIT_CYCLES     = 8,
    parameter int LOCK_WINDOW_CYCLES   = 32,
    parameter int LOCK_WINDOWS         = 2,
    parameter int LOCK_TIMEOUT_CYCLES  = 400,
    parameter int TRIM_MIN             = 0,
    parameter int TRIM_MAX             = 63,
    parameter int TRACK_DECISIONS      = 4,
    parameter int RELOCK_LIMIT         = 2,
    parameter int RELOCK_CLEAR_WINDOWS = 256,
    parameter int BIAS_OFF_CYCLES      = 15
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       q2,
    input  logic       iq_late,
    input  logic       cfg_we,
    input  logic [2:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    output logic [7:0] cfg_rdata,
    output logic       en,
    output logic       div_rst,
    output logic       hold,
    output logic [3:0] band,
    output logic [5:0] trim,
    output logic [3:0] k,
    output logic       cmp_clk,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam int COUNT_BITS    = 10;
    localparam int TIMER_BITS    = 10;
    localparam int SEARCH_TARGET = 2 * COUNT_CYCLES;
    localparam int CHOICE_TARGET = 2 * CHOICE_COUNT_CYCLES;
    localparam int LOCK_TARGET   = 2 * LOCK_WINDOW_CYCLES;
    localparam int FB_STILL      = 16;
    localparam int HELD_BITS     = $clog2(RELOCK_CLEAR_WINDOWS + 1);

    localparam logic signed [3:0] TRACK_LIMIT = 4'(TRACK_DECISIONS - 1);

    localparam logic [3:0] BAND_START = 4'd8;
    localparam logic [5:0] TRIM_START = 6'd32;

    localparam logic [2:0] ADDR_RATIO  = 3'd0;
    localparam logic [2:0] ADDR_BAND   = 3'd1;
    localparam logic [2:0] ADDR_TRIM   = 3'd2;
    localparam logic [2:0] ADDR_CTRL   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;

    typedef enum logic [3:0] {
        S_BIAS    = 4'd0,
        S_SETTLE  = 4'd1,
        S_COUNT   = 4'd2,
        S_ACQUIRE = 4'd3,
        S_TRIM    = 4'd4,
        S_CHECK   = 4'd5,
        S_DETECT  = 4'd6,
        S_LOCKED  = 4'd7,
        S_FAIL    = 4'd8
    } state_t;

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] value;
        value[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    function automatic logic [5:0] trim_clamp(input logic [5:0] code);
        if (code < 6'(TRIM_MIN))
            return 6'(TRIM_MIN);
        if (code > 6'(TRIM_MAX))
            return 6'(TRIM_MAX);
        return code;
    endfunction

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count,
                                                       input int target);
        if (count > COUNT_BITS'(target))
            return count - COUNT_BITS'(target);
        return COUNT_BITS'(target) - count;
    endfunction

    // -------------------------------------------------------------------------
    // q2 counter, in its own domain
    // -------------------------------------------------------------------------
    // fb toggles on the rising edge of q2, so the falling edge is counted. In
    // lock that edge sits a quarter of a feedback cycle away from both edges
    // of the reference.
    logic [COUNT_BITS-1:0] q2_binary;
    logic [COUNT_BITS-1:0] q2_gray;

    always_ff @(negedge q2 or negedge rst_n) begin
        if (!rst_n) begin
            q2_binary <= '0;
            q2_gray   <= '0;
        end else begin
            q2_binary <= q2_binary + 1'b1;
            q2_gray   <= (q2_binary + 1'b1) ^ ((q2_binary + 1'b1) >> 1);
        end
    end

    // Count synchroniser
    // Both stages sample on the falling edge of the reference, so every count
    // window starts and ends on a falling edge.
    logic [COUNT_BITS-1:0] gray_sync1;
    logic [COUNT_BITS-1:0] gray_sync2;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_sync1 <= '0;
            gray_sync2 <= '0;
        end else begin
            gray_sync1 <= q2_gray;
            gray_sync2 <= gray_sync1;
        end
    end

    logic [COUNT_BITS-1:0] q2_now;
    assign q2_now = gray_to_binary(gray_sync2);

    // -------------------------------------------------------------------------
    // Feedback edge detection
    // -------------------------------------------------------------------------
    // fb runs at the reference rate in lock, so it is divided by two before
    // the synchroniser to give an edge that a reference clock can always see.
    logic       fb_toggle;
    logic [2:0] fb_sync;
    logic       fb_edge;
    logic [4:0] fb_quiet;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            fb_toggle <= 1'b0;
        else
            fb_toggle <= ~fb_toggle;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            fb_sync  <= '0;
            fb_quiet <= '0;
        end else begin
            fb_sync <= {fb_sync[1:0], fb_toggle};
            if (fb_edge)
                fb_quiet <= '0;
            else if (fb_quiet != 5'(FB_STILL))
                fb_quiet <= fb_quiet + 1'b1;
        end
    end

    assign fb_edge = fb_sync[2] ^ fb_sync[1];

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic [3:0] ratio;
    logic [3:0] band_override_code;
    logic [5:0] trim_override_code;
    logic       band_override;
    logic       trim_override;
    logic       pause;
    logic       track_off;
    logic       power_down;
    logic       restart_request;
    logic       bias_restart;
    logic       lol_clear;
    logic       trim_limit;

    logic       write_ratio;
    logic       write_ctrl;
    logic       write_status;

    assign write_ratio  = cfg_we && cfg_addr == ADDR_RATIO;
    assign write_ctrl   = cfg_we && cfg_addr == ADDR_CTRL;
    assign write_status = cfg_we && cfg_addr == ADDR_STATUS;
    assign lol_clear    = write_status && cfg_wdata[1];
    assign bias_restart = write_ctrl && cfg_wdata[7];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ratio              <= '0;
            band_override_code <= BAND_START;
            trim_override_code <= TRIM_START;
            band_override      <= 1'b0;
            trim_override      <= 1'b0;
            pause              <= 1'b0;
            track_off          <= 1'b0;
            power_down         <= 1'b0;
        end else if (cfg_we) begin
            case (cfg_addr)
                ADDR_RATIO: ratio <= cfg_wdata[3:0] > 4'd8 ? 4'd8 : cfg_wdata[3:0];
                ADDR_BAND:  band_override_code <= cfg_wdata[3:0];
                ADDR_TRIM:  trim_override_code <= cfg_wdata[5:0];
                ADDR_CTRL: begin
                    band_override <= cfg_wdata[0];
                    trim_override <= cfg_wdata[1];
                    pause         <= cfg_wdata[2];
                    track_off     <= cfg_wdata[3];
                    power_down    <= cfg_wdata[4];
                end
                default: ;
            endcase
        end
    end

    // Ratio hand-over
    // k is loaded on the falling edge after a synchronised fb edge, which in
    // lock is half a reference period from the terminal count that samples it.
    // While the divider is reset or fb has stopped, no count is under way and
    // k is loaded at once.
    logic k_load;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            k_load <= 1'b0;
        else
            k_load <= ratio != k && (div_rst || fb_edge || fb_quiet == 5'(FB_STILL));
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            k <= '0;
        else if (k_load)
            k <= ratio;
    end

    // -------------------------------------------------------------------------
    // Bias enable
    // -------------------------------------------------------------------------
    // en is low in reset and rises on the first reference edge after it. A
    // power-down or a CTRL restart takes it low for at least BIAS_OFF_CYCLES,
    // long enough for the bias to empty its bypass timer, so every rise of en
    // opens the whole bypass.
    localparam int OFF_BITS = $clog2(BIAS_OFF_CYCLES + 1);

    logic [OFF_BITS-1:0] off_timer;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            off_timer <= '0;
        end else if (en) begin
            if (power_down || bias_restart) begin
                en        <= 1'b0;
                off_timer <= OFF_BITS'(BIAS_OFF_CYCLES - 1);
            end
        end else if (off_timer != '0) begin
            off_timer <= off_timer - 1'b1;
        end else if (!power_down) begin
            en <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] window_timer;
    logic [TIMER_BITS-1:0] release_timer;
    logic [COUNT_BITS-1:0] count_start;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            search_step;
    logic [3:0]            band_code;
    logic [3:0]            band_result;
    logic [3:0]            known_band;
    logic [COUNT_BITS-1:0] known_count;
    logic [5:0]            trim_code;
    logic [5:0]            trim_result;
    logic [2:0]            trim_bit;
    logic [2:0]            trim_step;
    logic [3:0]            exact_windows;
    logic signed [3:0]     track_sum;
    logic [5:0]            trim_decided;
    logic [3:0]            search_choice;
    logic [3:0]            lost_band;
    logic [3:0]            band_losses;
    logic [3:0]            losses_next;
    logic                  lost_fast;
    logic                  band_stepped;
    logic [COUNT_BITS-1:0] choice_count;
    logic                  step_slower;
    logic [3:0]            step_band;
    logic [HELD_BITS-1:0]  held_windows;

    logic search_fast;
    logic choice_step;
    logic count_end;
    logic window_end;
    logic window_exact;
    logic decide;
    logic timed_out;
    logic restart;

    assign count        = q2_now - count_start;
    // Two bands a count apart can swap on the count's phase, so the last two
    // counts, which choose between neighbours, run twice as long.
    assign choice_step  = search_step >= 3'd3;
    assign count_end    = timer == TIMER_BITS'((choice_step ? CHOICE_COUNT_CYCLES : COUNT_CYCLES) - 1);
    assign search_fast  = count > COUNT_BITS'(choice_step ? CHOICE_TARGET : SEARCH_TARGET);
    assign window_end   = window_timer == TIMER_BITS'(LOCK_WINDOW_CYCLES - 1);
    assign window_exact = count == COUNT_BITS'(LOCK_TARGET);
    assign decide       = timer == TIMER_BITS'(TRIM_WAIT_CYCLES - 1);
    assign timed_out    = release_timer == TIMER_BITS'(LOCK_TIMEOUT_CYCLES - 1);
    assign restart      = restart_request && !pause;
    assign trim_decided = iq_late ? trim_result : trim_result | (6'd1 << trim_bit);

    // Losses of lock at one band
    // A loop that cannot quite reach its target slips a count only every few
    // windows, so it locks, loses lock and comes back to the same band.
    assign search_choice = distance(count, CHOICE_TARGET) >= distance(known_count, CHOICE_TARGET)
                           ? known_band : band_code;
    assign losses_next   = band_losses != 4'd0 && band != lost_band ? 4'd1 : band_losses + 1'b1;

    // Neighbour across the target
    // A disturbed loop and a railed one look alike to the count of losses, so
    // the neighbour on the target's side of the chosen band is tried before
    // cal_fail. An exact search count leaves the losing window to decide.
    assign choice_count = search_choice == known_band ? known_count : count;
    assign step_slower  = choice_count == COUNT_BITS'(CHOICE_TARGET) ? lost_fast
                          : choice_count > COUNT_BITS'(CHOICE_TARGET);
    assign step_band    = step_slower ? search_choice + 1'b1 : search_choice - 1'b1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= S_BIAS;
            timer           <= '0;
            window_timer    <= '0;
            release_timer   <= '0;
            count_start     <= '0;
            search_step     <= '0;
            band_code       <= BAND_START;
            band_result     <= '0;
            known_band      <= BAND_START;
            known_count     <= '0;
            trim_code       <= TRIM_START;
            trim_result     <= '0;
            trim_bit        <= '0;
            trim_step       <= '0;
            exact_windows   <= '0;
            track_sum       <= '0;
            lost_band       <= BAND_START;
            band_losses     <= '0;
            lost_fast       <= 1'b0;
            band_stepped    <= 1'b0;
            held_windows    <= '0;
            cmp_clk         <= 1'b0;
            lock            <= 1'b0;
            lol             <= 1'b0;
            cal_fail        <= 1'b0;
            trim_limit      <= 1'b0;
            restart_request <= 1'b0;
        end else begin

            if (lol_clear)
                lol <= 1'b0;

            // Bias off, and the wait from its next rise
            if (!en || power_down || bias_restart) begin
                state           <= S_BIAS;
                timer           <= '0;
                band_code       <= BAND_START;
                trim_code       <= TRIM_START;
                band_losses     <= '0;
                band_stepped    <= 1'b0;
                cmp_clk         <= 1'b0;
                lock            <= 1'b0;
                cal_fail        <= 1'b0;
                trim_limit      <= 1'b0;
                restart_request <= 1'b0;

            end else if (pause) begin
                timer        <= '0;
                window_timer <= '0;
                count_start  <= q2_now;
                cmp_clk      <= 1'b0;

            end else if (restart && state != S_BIAS) begin
                restart_request <= 1'b0;
                lock            <= 1'b0;
                cal_fail        <= 1'b0;
                trim_limit      <= 1'b0;
                band_losses     <= '0;
                band_stepped    <= 1'b0;
                cmp_clk         <= 1'b0;
                timer           <= '0;
                window_timer    <= '0;
                release_timer   <= '0;
                count_start     <= q2_now;
                search_step     <= '0;
                band_result     <= '0;
                band_code       <= BAND_START;
                if (band_override)
                    state <= S_ACQUIRE;
                else
                    state <= S_SETTLE;

            end else begin
                timer <= timer + 1'b1;

                case (state)

                    // Bias start-up
                    S_BIAS: begin
                        if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                            timer         <= '0;
                            window_timer  <= '0;
                            release_timer <= '0;
                            count_start   <= q2_now;
                            search_step   <= '0;
                            band_result   <= '0;
                            band_code     <= BAND_START;
                            if (band_override)
                                state <= S_ACQUIRE;
                            else
                                state <= S_SETTLE;
                        end
                    end

                    // Band search
                    // The first settle also waits for a new k to reach the divider.
                    S_SETTLE: begin
                        if (timer >= TIMER_BITS'(SETTLE_CYCLES - 1) && k == ratio) begin
                            timer       <= '0;
                            count_start <= q2_now;
                            state       <= S_COUNT;
                        end
                    end

                    S_COUNT: begin
                        if (count_end) begin
                            timer       <= '0;
                            search_step <= search_step + 1'b1;
                            state       <= S_SETTLE;
                            if (search_step < 3'd3) begin
                                band_result <= search_fast ? band_code : band_result;
                                band_code   <= (search_fast ? band_code : band_result)
                                               | (4'd8 >> (search_step + 1'b1));
                            end else if (search_step == 3'd3) begin
                                known_band  <= band_code;
                                known_count <= count;
                                if (search_fast)
                                    band_code <= band_code == 4'd15 ? 4'd15 : band_code + 1'b1;
                                else
                                    band_code <= band_result;
                            end else begin
                                band_code     <= search_choice;
                                window_timer  <= '0;
                                release_timer <= '0;
                                count_start   <= q2_now;
                                if (search_choice != lost_band)
                                    band_losses <= '0;
                                if (search_choice != lost_band || band_losses != 4'(RELOCK_LIMIT)) begin
                                    state <= S_ACQUIRE;
                                end else if (step_slower ? search_choice == 4'd15 : search_choice == 4'd0) begin
                                    cal_fail <= 1'b1;
                                    state    <= S_FAIL;
                                end else begin
                                    band_code    <= step_band;
                                    band_stepped <= 1'b1;
                                    state        <= S_ACQUIRE;
                                end
                            end
                        end
                    end

                    // Acquisition
                    S_ACQUIRE: begin
                        release_timer <= release_timer + 1'b1;
                        window_timer  <= window_end ? '0 : window_timer + 1'b1;
                        if (window_end)
                            count_start <= q2_now;
                        if (timed_out) begin
                            cal_fail <= 1'b1;
                            state    <= S_FAIL;
                        end else if (window_end && window_exact) begin
                            timer         <= '0;
                            trim_result   <= '0;
                            trim_bit      <= 3'd5;
                            trim_step     <= '0;
                            exact_windows <= '0;
                            if (trim_override) begin
                                window_timer <= '0;
                                state        <= S_DETECT;
                            end else begin
                                trim_code <= trim_clamp(TRIM_START);
                                state     <= S_TRIM;
                            end
                        end
                    end

                    // Quadrature trim, successive approximation
                    // A late Q means the clock high time is too long, so the bit
                    // under trial is dropped.
                    S_TRIM: begin
                        release_timer <= release_timer + 1'b1;
                        cmp_clk       <= timer == TIMER_BITS'(TRIM_WAIT_CYCLES - 2);
                        if (timed_out) begin
                            cmp_clk  <= 1'b0;
                            cal_fail <= 1'b1;
                            state    <= S_FAIL;
                        end else if (decide) begin
                            timer       <= '0;
                            trim_result <= trim_decided;
                            trim_bit    <= trim_bit - 1'b1;
                            trim_step   <= trim_step + 1'b1;
                            if (trim_step == 3'(TRIM_STEPS - 1)) begin
                                trim_code <= trim_clamp(trim_decided);
                                if (trim_clamp(trim_decided) == 6'(TRIM_MIN)
                                    || trim_clamp(trim_decided) == 6'(TRIM_MAX)) begin
                                    state <= S_CHECK;
                                end else begin
                                    window_timer  <= '0;
                                    count_start   <= q2_now;
                                    exact_windows <= '0;
                                    state         <= S_DETECT;
                                end
                            end else begin
                                trim_code <= trim_clamp(trim_decided | (6'd1 << (trim_bit - 1'b1)));
                            end
                        end
                    end

                    // Trim at a limit code, comparator still pulling beyond it
                    S_CHECK: begin
                        release_timer <= release_timer + 1'b1;
                        cmp_clk       <= timer == TIMER_BITS'(TRIM_WAIT_CYCLES - 2);
                        if (timed_out) begin
                            cmp_clk  <= 1'b0;
                            cal_fail <= 1'b1;
                            state    <= S_FAIL;
                        end else if (decide) begin
                            timer <= '0;
                            if ((trim_code == 6'(TRIM_MAX) && !iq_late) || (trim_code == 6'(TRIM_MIN) && iq_late)) begin
                                cal_fail   <= 1'b1;
                                trim_limit <= 1'b1;
                            end
                            window_timer  <= '0;
                            count_start   <= q2_now;
                            exact_windows <= '0;
                            state         <= S_DETECT;
                        end
                    end

                    // Lock detection
                    S_DETECT: begin
                        release_timer <= release_timer + 1'b1;
                        window_timer  <= window_end ? '0 : window_timer + 1'b1;
                        if (window_end) begin
                            count_start   <= q2_now;
                            exact_windows <= window_exact ? exact_windows + 1'b1 : '0;
                        end
                        if (window_end && window_exact && exact_windows == 4'(LOCK_WINDOWS - 1)) begin
                            timer        <= '0;
                            track_sum    <= '0;
                            held_windows <= '0;
                            lock         <= 1'b1;
                            state        <= S_LOCKED;
                        end else if (timed_out) begin
                            cal_fail <= 1'b1;
                            state    <= S_FAIL;
                        end
                    end

                    // Locked, with single-code trim tracking
                    // Tracking steps only after TRACK_DECISIONS net decisions one
                    // way, to keep the code from toggling at every decision.
                    S_LOCKED: begin
                        window_timer <= window_end ? '0 : window_timer + 1'b1;
                        if (window_end)
                            count_start <= q2_now;

                        // Lock held long enough forgives earlier losses
                        if (window_end && window_exact && held_windows != HELD_BITS'(RELOCK_CLEAR_WINDOWS)) begin
                            held_windows <= held_windows + 1'b1;
                            if (held_windows == HELD_BITS'(RELOCK_CLEAR_WINDOWS - 1)) begin
                                band_losses  <= '0;
                                band_stepped <= 1'b0;
                            end
                        end

                        cmp_clk <= !trim_override && !track_off
                                   && timer == TIMER_BITS'(TRIM_WAIT_CYCLES - 2);
                        if (decide) begin
                            timer <= '0;
                            if (!trim_override && !track_off) begin
                                if (iq_late && track_sum == -TRACK_LIMIT) begin
                                    track_sum <= '0;
                                    if (trim_code > 6'(TRIM_MIN))
                                        trim_code <= trim_code - 1'b1;
                                end else if (!iq_late && track_sum == TRACK_LIMIT) begin
                                    track_sum <= '0;
                                    if (trim_code < 6'(TRIM_MAX))
                                        trim_code <= trim_code + 1'b1;
                                end else begin
                                    track_sum <= iq_late ? track_sum - 1'b1 : track_sum + 1'b1;
                                end
                            end
                        end

                        if (window_end && !window_exact) begin
                            lock          <= 1'b0;
                            lol           <= 1'b1;
                            cmp_clk       <= 1'b0;
                            timer         <= '0;
                            window_timer  <= '0;
                            release_timer <= '0;
                            count_start   <= q2_now;
                            search_step   <= '0;
                            band_result   <= '0;
                            lost_band     <= band;
                            lost_fast     <= count > COUNT_BITS'(LOCK_TARGET);
                            band_losses   <= losses_next;
                            if (band_stepped || (band_override && losses_next == 4'(RELOCK_LIMIT))) begin
                                cal_fail <= 1'b1;
                                state    <= S_FAIL;
                            end else if (band_override) begin
                                state <= S_ACQUIRE;
                            end else begin
                                band_code <= BAND_START;
                                state     <= S_SETTLE;
                            end
                        end
                    end

                    // Calibration failed, loop left released
                    S_FAIL: begin
                        cmp_clk <= 1'b0;
                        timer   <= '0;
                    end

                    default: state <= S_BIAS;
                endcase
            end

            // Search requests
            // The bias wait ends in a search anyway, so RATIO writes made during
            // it are dropped.
            if (write_ratio && state != S_BIAS && en && !power_down && !bias_restart)
                restart_request <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    assign div_rst = state == S_BIAS;
    assign hold    = state == S_BIAS || state == S_SETTLE || state == S_COUNT;
    assign band    = band_override ? band_override_code : band_code;
    assign trim    = trim_override ? trim_override_code : trim_code;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            cfg_rdata <= '0;
        else
            case (cfg_addr)
                ADDR_RATIO:  cfg_rdata <= {4'd0, k};
                ADDR_BAND:   cfg_rdata <= {4'd0, band};
                ADDR_TRIM:   cfg_rdata <= {2'd0, trim};
                ADDR_CTRL:   cfg_rdata <= {3'd0, power_down, track_off, pause, trim_override, band_override};
                ADDR_STATUS: cfg_rdata <= {state, trim_limit, cal_fail, lol, lock};
                default:     cfg_rdata <= '0;
            endcase
    end

endmodule
