`timescale 1ns / 1ps

module qlk_seq #(
    parameter int BIAS_CYCLES = 512,
    parameter int PULL = 16,        // cycles of phase pull-in before the first window counts
    parameter int W = 64,
    parameter int QUICK = 16,
    parameter int CENTRE_LO = 72,
    parameter int CENTRE_HI = 183,
    parameter int RECENTRES = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              standby,
    input  logic              ovr_en,
    input  logic              restart,
    input  logic              channel_write,
    input  logic              band_found,
    input  logic              band_fail,
    input  logic [3:0]        coarse,
    input  logic [7:0]        code,
    input  logic              clamp_lo,
    input  logic              clamp_hi,
    input  logic              done,
    input  logic              cmp_up,
    input  logic signed [7:0] count,
    input  logic              error,
    input  logic              lock,
    input  logic              loss,
    input  logic [3:0]        level,
    output logic [3:0]        state,
    output logic              ring_en,
    output logic              div_en,
    output logic              ota_en,
    output logic              park,
    output logic              searching,
    output logic              tracking,
    output logic              band_start,
    output logic              band_step_up,
    output logic              band_step_down,
    output logic              band_refine,
    output logic              band_abort,
    output logic              override,
    output logic              integ_load,
    output logic              integ_restart,
    output logic              count_clear,
    output logic              lock_resume,
    output logic              count_quick,
    output logic              clamp_event,
    output logic              cal_error
);
    localparam logic [3:0] BIAS = 4'd0, SEARCH = 4'd1, TRACK = 4'd2, STANDBY = 4'd3,
                           WAKE = 4'd4, FAIL = 4'd5;
    localparam int BW = $clog2(BIAS_CYCLES + 1);

    logic [BW-1:0] timer;
    logic [4:0]    pull;
    logic          search_needed;
    logic [1:0]    recentres;
    logic          lock_seen;
    logic          clamp_seen;
    logic [1:0]    slips;
    logic [3:0]    calm;
    logic          seen_up, seen_down;

    logic [3:0] state_n;
    logic       search_needed_n, cal_error_n;
    logic [1:0] recentres_n;
    logic       start_n, up_n, down_n, refine_n, abort_n, override_n, load_n, restart_n, clear_n;
    logic       resume_n;
    logic [1:0] slips_n;
    logic [3:0] calm_n;
    logic       clamped, lock_rise, drifted, one_sided;
    logic [7:0] drift_size;

    assign clamped     = clamp_lo || clamp_hi;
    assign clamp_event = tracking && clamped && !clamp_seen;
    assign lock_rise   = lock && !lock_seen;
    assign drift_size  = count < 0 ? 8'(-count) : 8'(count);
    assign drifted     = error || drift_size != 8'd0;
    // the comparator gave one sign through a whole window: the detector sits off its balance
    assign one_sided   = !(seen_up && seen_down);

    always_comb begin
        state_n         = state;
        search_needed_n = search_needed || channel_write;
        cal_error_n     = cal_error;
        recentres_n     = recentres;
        start_n         = 1'b0;
        up_n            = 1'b0;
        down_n          = 1'b0;
        refine_n        = 1'b0;
        abort_n         = 1'b0;
        calm_n          = state == WAKE ? calm : 4'd0;
        if (state != TRACK || (done && count == 8'sd0 && !error)) slips_n = '0;
        else if (loss && slips != 2'd3) slips_n = slips + 1'b1;
        else slips_n = slips;
        override_n      = 1'b0;
        load_n          = 1'b0;
        restart_n       = 1'b0;
        clear_n         = 1'b0;
        resume_n        = 1'b0;

        if (restart) begin
            state_n         = BIAS;
            search_needed_n = 1'b1;
            cal_error_n     = 1'b0;
            abort_n         = 1'b1;
        end else if (standby && state != STANDBY && state != BIAS) begin
            // codes and level stay; a search cut short leaves search_needed set
            state_n = STANDBY;
            abort_n = 1'b1;
        end else begin
            case (state)
                BIAS: if (timer == '0) begin
                    if (standby) state_n = STANDBY;
                    else if (ovr_en) begin
                        state_n         = TRACK;
                        override_n      = 1'b1;
                        load_n          = 1'b1;
                        search_needed_n = 1'b0;
                    end else begin
                        state_n     = SEARCH;
                        start_n     = 1'b1;
                        recentres_n = '0;
                        cal_error_n = 1'b0;
                    end
                end
                SEARCH: begin
                    if (band_found) begin
                        state_n         = TRACK;
                        load_n          = 1'b1;
                        search_needed_n = channel_write;
                    end else if (band_fail) begin
                        state_n     = FAIL;
                        cal_error_n = 1'b1;
                    end else if (channel_write) begin
                        start_n         = 1'b1;
                        search_needed_n = 1'b1;
                    end
                end
                TRACK: begin
                    if (channel_write) begin
                        if (ovr_en) begin
                            override_n      = 1'b1;
                            load_n          = 1'b1;
                            search_needed_n = 1'b0;
                        end else begin
                            state_n     = SEARCH;
                            start_n     = 1'b1;
                            recentres_n = '0;
                        end
                    end else if (clamp_event && !ovr_en) begin
                        // the clamp's side wants more capacitance from coarse, or less
                        if (clamp_hi ? coarse == 4'd15 : coarse == 4'd0) begin
                            state_n     = FAIL;
                            cal_error_n = 1'b1;
                        end else begin
                            state_n = SEARCH;
                            up_n    = clamp_hi;
                            down_n  = clamp_lo;
                        end
                    end else if (lock_rise && !ovr_en && recentres != 2'(RECENTRES)
                                 && ((code > 8'(CENTRE_HI) && coarse != 4'd15)
                                     || (code < 8'(CENTRE_LO) && coarse != 4'd0))) begin
                        state_n     = SEARCH;
                        up_n        = code > 8'(CENTRE_HI);
                        down_n      = code < 8'(CENTRE_LO);
                        recentres_n = recentres + 1'b1;
                    end else if (loss && slips == 2'd2 && !ovr_en) begin
                        // still slipping from 1 LSB: the comparator has no sign to give, count again
                        state_n  = SEARCH;
                        refine_n = 1'b1;
                    end else if ((loss && level > 4'd1) || clamp_event) begin
                        // at levels 0 and 1 a slip only says the walk is not over yet
                        restart_n = 1'b1;
                    end
                end
                STANDBY: if (!standby) begin
                    if (search_needed && ovr_en) begin
                        state_n         = TRACK;
                        override_n      = 1'b1;
                        load_n          = 1'b1;
                        search_needed_n = 1'b0;
                    end else if (search_needed) begin
                        state_n     = SEARCH;
                        start_n     = 1'b1;
                        recentres_n = '0;
                        cal_error_n = 1'b0;
                    end else begin
                        state_n = WAKE;
                    end
                end
                WAKE: if (done && pull == '0) begin
                    // With VCTRL free the count sees only drift beyond the analog range, never the
                    // OTA's offset. A comparator held on one side for a window shows drift inside
                    // the range, which the held level would walk far too slowly. The first window
                    // may still carry the pull-in's tail. A clean check is the lock's clean count
                    if (drifted || (calm != '0 && one_sided)) begin
                        state_n   = TRACK;
                        restart_n = 1'b1;
                        clear_n   = 1'b1;
                    end else if (32'(calm) + 1 >= W / QUICK) begin
                        state_n  = TRACK;
                        resume_n = 1'b1;
                    end else begin
                        calm_n = calm + 1'b1;
                    end
                end
                FAIL: if (channel_write && ovr_en) begin
                    state_n         = TRACK;
                    override_n      = 1'b1;
                    load_n          = 1'b1;
                    search_needed_n = 1'b0;
                    cal_error_n     = 1'b0;
                end else if (channel_write) begin
                    state_n     = SEARCH;
                    start_n     = 1'b1;
                    recentres_n = '0;
                    cal_error_n = 1'b0;
                end
                default: state_n = BIAS;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= BIAS;
            timer          <= BW'(BIAS_CYCLES - 1);
            pull           <= '0;
            search_needed  <= 1'b1;
            cal_error      <= 1'b0;
            recentres      <= '0;
            lock_seen      <= 1'b0;
            clamp_seen     <= 1'b0;
            band_start     <= 1'b0;
            band_step_up   <= 1'b0;
            band_step_down <= 1'b0;
            band_refine    <= 1'b0;
            slips          <= '0;
            calm           <= '0;
            seen_up        <= 1'b0;
            seen_down      <= 1'b0;
            band_abort     <= 1'b0;
            override       <= 1'b0;
            integ_load     <= 1'b0;
            integ_restart  <= 1'b0;
            count_clear    <= 1'b0;
            lock_resume    <= 1'b0;
            ring_en        <= 1'b0;
            div_en         <= 1'b0;
            ota_en         <= 1'b0;
            park           <= 1'b1;
        end else begin
            state          <= state_n;
            timer          <= state_n == BIAS && state != BIAS ? BW'(BIAS_CYCLES - 1)
                            : timer != '0 ? timer - 1'b1 : timer;
            // the wake's pull-in serves the tracking that follows it
            pull           <= (state_n == TRACK && state != TRACK && state != WAKE)
                              || (state_n == WAKE && state != WAKE) ? 5'(PULL)
                            : pull != '0 ? pull - 1'b1 : pull;
            search_needed  <= search_needed_n;
            cal_error      <= cal_error_n;
            recentres      <= recentres_n;
            lock_seen      <= lock;
            clamp_seen     <= clamped;
            band_start     <= start_n;
            band_step_up   <= up_n;
            band_step_down <= down_n;
            band_refine    <= refine_n;
            slips          <= slips_n;
            calm           <= calm_n;
            // the comparator's signs in each wake window
            if (state != WAKE || pull != '0 || done) begin
                seen_up   <= 1'b0;
                seen_down <= 1'b0;
            end else begin
                seen_up   <= seen_up || cmp_up;
                seen_down <= seen_down || !cmp_up;
            end
            band_abort     <= abort_n;
            override       <= override_n;
            integ_load     <= load_n;
            integ_restart  <= restart_n;
            count_clear    <= clear_n || ((state == TRACK || state == WAKE) && pull == 5'd1);
            lock_resume    <= resume_n;
            // one edge after the state, with the codes its commands load
            ring_en        <= state != BIAS && state != STANDBY;
            div_en         <= state != BIAS && state != STANDBY;
            ota_en         <= state == TRACK || state == WAKE;
            park           <= state != TRACK && state != WAKE;
        end
    end

    assign searching   = state == SEARCH;
    assign count_quick = state == WAKE;
    assign tracking    = state == TRACK;
endmodule
