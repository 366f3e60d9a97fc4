`timescale 1ns / 1ps

module qlk_integ #(
    parameter int          HOLD = 16,       // cycles held after a reversal at levels 0 and 1
    parameter int          RUN = 64,        // same-sign decisions that double the step
    parameter logic [14:0] SEED = 15'h2A5B
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        up,
    input  logic        load,
    input  logic [7:0]  load_fine,
    input  logic [3:0]  load_level,
    input  logic        restart,
    input  logic [3:0]  wait_cycles,
    output logic [7:0]  fine,
    output logic [7:0]  code,
    output logic [7:0]  frac,
    output logic [3:0]  level,
    output logic        clamp_lo,
    output logic        clamp_hi
);
    localparam logic [15:0] TOP = 16'hFF00;
    localparam int TW = $clog2(HOLD + 1) > 4 ? $clog2(HOLD + 1) : 4;
    localparam int RW = $clog2(RUN + 1);

    logic [15:0]   acc;
    logic [3:0]    level_q;
    logic [TW-1:0] timer;
    logic          known;
    logic          last_down;
    logic [RW-1:0] run;
    logic [11:0]   sigma;
    logic [14:0]   lfsr;
    logic [7:0]    fine_q;
    logic          lo_q, hi_q;

    logic [15:0]   acc_n;
    logic [3:0]    level_n;
    logic [TW-1:0] timer_n;
    logic          known_n, last_down_n, lo_n, hi_n;
    logic [RW-1:0] run_n;
    logic [11:0]   sigma_n;
    logic [7:0]    fine_n;

    logic          down;
    logic          reversal;
    logic          take;
    logic [15:0]   step;
    logic [4:0]    back;            // twice the steps to go back at a turn on levels 0 and 1
    logic [4:0]    extra;           // twice the steps added to the go-back by a long walk
    logic [16:0]   sum;
    logic [12:0]   sigma_sum;
    logic          carry;

    // up: the proportional path is pushing a slow ring, so take capacitance off
    assign down = up;

    function automatic logic [3:0] clip_level(input logic [3:0] value);
        return value > 4'd8 ? 4'd8 : value;
    endfunction

    always_comb begin
        acc_n       = acc;
        level_n     = level_q;
        timer_n     = timer;
        known_n     = known;
        last_down_n = last_down;
        run_n       = run;
        lo_n        = lo_q;
        hi_n        = hi_q;
        reversal    = known && (down != last_down);
        take        = 1'b0;
        step        = 16'h0100 >> level_q;
        back        = '0;
        extra       = '0;
        sum         = '0;

        if (load) begin
            acc_n   = {load_fine, 8'h00};
            level_n = clip_level(load_level);
            timer_n = '0;
            known_n = 1'b0;
            run_n   = '0;
            lo_n    = 1'b0;
            hi_n    = 1'b0;
        end else if (restart) begin
            level_n = '0;
            timer_n = '0;
            known_n = 1'b0;
            run_n   = '0;
        end else if (en && timer != '0) begin
            timer_n = timer - 1'b1;
        end else if (en) begin
            if (reversal) begin
                run_n       = '0;
                last_down_n = down;
                if (level_q < 4'd8) level_n = level_q + 1'b1;
                if (level_q < 4'd2) begin
                    // stepping every second cycle, the code has overshot by about WAIT / 2 steps
                    // when the decision turns, and by more after a long walk: the walk's length
                    // measures how far the target moved while the comparator's input RC lagged
                    // (4.5 reference cycles at ss, 2 at ff), so one step in 16 walked is added,
                    // at most 2 (a drift into the clamp walks up to 63 steps, and a larger
                    // go-back there steps coarse twice). Go back that far, but never further than
                    // the steps taken since the last turn (none when it turns at the end of a
                    // hold), then hold while the loop settles. The sign after the hold starts a
                    // new walk: a turn there, with no step taken at this level, does not count
                    extra   = run > RW'(32) ? 5'd4 : 5'(run >> 3);
                    back    = 32'(run) * 2 < 32'(wait_cycles) + 32'(extra)
                            ? 5'(run) * 5'd2 : 5'(wait_cycles) + extra;
                    known_n = 1'b0;
                    take    = back != '0;
                    step    = ((16'h0100 >> level_q) * 16'(back)) >> 1;
                    timer_n = TW'(HOLD);
                end else begin
                    take    = 1'b1;
                    step    = 16'h0100 >> level_n;
                    timer_n = TW'(wait_cycles);
                    run_n   = RW'(1);
                end
            end else begin
                take        = 1'b1;
                known_n     = 1'b1;
                last_down_n = down;
                timer_n     = level_q < 4'd2 ? TW'(1) : TW'(wait_cycles);
                if (32'(run) + 1 >= RUN) begin
                    // double one level only, never straight back to 1 LSB
                    run_n = '0;
                    if (level_q != 4'd0) level_n = level_q - 1'b1;
                end else begin
                    run_n = run + 1'b1;
                end
            end
        end

        if (take) begin
            if (down) begin
                if (acc < step) begin
                    acc_n = '0;
                    lo_n  = 1'b1;
                end else begin
                    acc_n = acc - step;
                    if (acc_n != '0) lo_n = 1'b0;
                end
                hi_n = 1'b0;
            end else begin
                sum = {1'b0, acc} + {1'b0, step};
                if (sum > {1'b0, TOP}) begin
                    acc_n = TOP;
                    hi_n  = 1'b1;
                end else begin
                    acc_n = sum[15:0];
                    if (acc_n != TOP) hi_n = 1'b0;
                end
                lo_n = 1'b0;
            end
        end

        // first-order sigma-delta, dither in the lowest of four extra bits; no carry at 255 or
        // at a zero fraction, so the code neither wraps nor drifts off a whole value
        sigma_sum = {1'b0, sigma} + {1'b0, acc_n[7:0], 4'h0}
                  + 13'(lfsr[0] && acc_n[7:0] != 8'h00);
        carry     = sigma_sum[12] && acc_n[15:8] != 8'hFF && acc_n[7:0] != 8'h00;
        sigma_n   = sigma_sum[11:0];
        fine_n    = acc_n[15:8] + {7'd0, carry};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc       <= 16'h8000;
            level_q   <= '0;
            timer     <= '0;
            known     <= 1'b0;
            last_down <= 1'b0;
            run       <= '0;
            sigma     <= '0;
            lfsr      <= SEED;
            fine_q    <= 8'd128;
            lo_q      <= 1'b0;
            hi_q      <= 1'b0;
        end else begin
            acc       <= acc_n;
            level_q   <= level_n;
            timer     <= timer_n;
            known     <= known_n;
            last_down <= last_down_n;
            run       <= run_n;
            sigma     <= sigma_n;
            lfsr      <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            fine_q    <= fine_n;
            lo_q      <= lo_n;
            hi_q      <= hi_n;
        end
    end

    assign fine     = fine_q;
    assign code     = acc[15:8];
    assign frac     = acc[7:0];
    assign level    = level_q;
    assign clamp_lo = lo_q;
    assign clamp_hi = hi_q;
endmodule
