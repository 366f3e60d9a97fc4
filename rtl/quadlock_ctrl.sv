`timescale 1ns / 1ps

module quadlock_ctrl #(
    parameter int          BIAS_CYCLES = 512,   // ring_core's footer filter settles to half a fine LSB in 410 cycles at ss
    parameter int          PULL = 16,
    parameter int          W = 64,
    parameter int          QUICK = 16,
    parameter int          SETTLE = 4,
    parameter int          HOLD = 16,
    parameter int          RUN = 64,
    parameter int          DRIFT = 2,
    parameter int          LOCK_LEVEL = 5,
    parameter int          WATCH = 4,
    parameter logic [14:0] SEED = 15'h2A5B
) (
    input  logic        clk,
    input  logic        clk_late,
    input  logic        rst_n,
    input  logic        cmp_up,
    input  logic        div_i,
    input  logic        div_q,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic [14:0] t,
    output logic [7:0]  f,
    output logic        ota_en,
    output logic        park,
    output logic        gsel,
    output logic        ring_en,
    output logic        div_en,
    output logic        lock,
    output logic        lol,
    output logic [3:0]  level
);
    logic              n32, standby, ovr_en, restart, channel_write, lol_clear;
    logic [3:0]        ovr_coarse, ovr_level, wait_cycles;
    logic [7:0]        ovr_fine;

    logic              done, error;
    logic signed [7:0] count;
    logic [7:0]        edges;

    logic              band_clear, band_quick, band_busy, band_found, band_fail;
    logic [3:0]        coarse;
    logic [7:0]        band_fine;

    logic [7:0]        code, frac;
    logic              clamp_lo, clamp_hi;

    logic [3:0]        state;
    logic              searching, tracking, band_start, band_step_up, band_step_down, band_refine;
    logic              band_abort;
    logic              override, integ_load, integ_restart, count_clear, count_quick, clamp_event;
    logic              lock_resume;
    logic              cal_error;
    logic              loss;

    qlk_regs u_regs (
        .clk          (clk),
        .rst_n        (rst_n),
        .we           (reg_we),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .rdata        (reg_rdata),
        .n32          (n32),
        .standby      (standby),
        .ovr_en       (ovr_en),
        .restart      (restart),
        .channel_write(channel_write),
        .lol_clear    (lol_clear),
        .ovr_coarse   (ovr_coarse),
        .ovr_fine     (ovr_fine),
        .ovr_level    (ovr_level),
        .wait_cycles  (wait_cycles),
        .lock         (lock),
        .lol          (lol),
        .cal_error    (cal_error),
        .clamp        (clamp_lo || clamp_hi),
        .state        (state),
        .coarse       (coarse),
        .fine         (code),
        .level        (level),
        .frac         (frac),
        .count        (count)
    );

    qlk_count #(.W(W), .QUICK(QUICK), .SETTLE(SETTLE)) u_count (
        .clk     (clk),
        .clk_late(clk_late),
        .rst_n   (rst_n),
        .div_i   (div_i),
        .div_q   (div_q),
        .clear   (searching ? band_clear : count_clear),
        .quick   (searching ? band_quick : count_quick),
        .done    (done),
        .count   (count),
        .edges   (edges),
        .error   (error)
    );

    qlk_band #(.QUICK(QUICK), .W(W), .DRIFT(DRIFT)) u_band (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (band_start),
        .step_up    (band_step_up),
        .step_down  (band_step_down),
        .refine     (band_refine),
        .abort      (band_abort),
        .load       (override),
        .load_coarse(ovr_coarse),
        .load_fine  (ovr_fine),
        .done       (done && searching),
        .count      (count),
        .edges      (edges),
        .error      (error),
        .clear      (band_clear),
        .quick      (band_quick),
        .coarse     (coarse),
        .t          (t),
        .fine       (band_fine),
        .busy       (band_busy),
        .found      (band_found),
        .fail       (band_fail)
    );

    qlk_integ #(.HOLD(HOLD), .RUN(RUN), .SEED(SEED)) u_integ (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (tracking && ota_en),
        .up         (cmp_up),
        .load       (integ_load || band_busy),
        .load_fine  (override ? ovr_fine : band_fine),
        .load_level (override ? ovr_level : 4'd0),
        .restart    (integ_restart),
        .wait_cycles(wait_cycles),
        .fine       (f),
        .code       (code),
        .frac       (frac),
        .level      (level),
        .clamp_lo   (clamp_lo),
        .clamp_hi   (clamp_hi)
    );

    qlk_seq #(.BIAS_CYCLES(BIAS_CYCLES), .PULL(PULL), .W(W), .QUICK(QUICK)) u_seq (
        .clk           (clk),
        .rst_n         (rst_n),
        .standby       (standby),
        .ovr_en        (ovr_en),
        .restart       (restart),
        .channel_write (channel_write),
        .band_found    (band_found),
        .band_fail     (band_fail),
        .coarse        (coarse),
        .code          (code),
        .clamp_lo      (clamp_lo),
        .clamp_hi      (clamp_hi),
        .done          (done),
        .cmp_up        (cmp_up),
        .count         (count),
        .error         (error),
        .lock          (lock),
        .loss          (loss),
        .level         (level),
        .state         (state),
        .ring_en       (ring_en),
        .div_en        (div_en),
        .ota_en        (ota_en),
        .park          (park),
        .searching     (searching),
        .tracking      (tracking),
        .band_start    (band_start),
        .band_step_up  (band_step_up),
        .band_step_down(band_step_down),
        .band_refine   (band_refine),
        .band_abort    (band_abort),
        .override      (override),
        .integ_load    (integ_load),
        .integ_restart (integ_restart),
        .count_clear   (count_clear),
        .lock_resume   (lock_resume),
        .count_quick   (count_quick),
        .clamp_event   (clamp_event),
        .cal_error     (cal_error)
    );

    qlk_lock #(.LOCK_LEVEL(LOCK_LEVEL), .WATCH(WATCH)) u_lock (
        .clk        (clk),
        .div_clk    (div_i),
        .rst_n      (rst_n),
        .tracking   (tracking),
        .start      (count_clear),
        .resume     (lock_resume),
        .done       (done),
        .count      (count),
        .error      (error),
        .level      (level),
        .clamp_event(clamp_event),
        .lol_clear  (lol_clear || restart),
        .lock       (lock),
        .lol        (lol),
        .loss       (loss)
    );

    assign gsel = n32;
endmodule
