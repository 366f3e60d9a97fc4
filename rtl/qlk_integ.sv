// qlk_integ: the integral path on the fine bank (architecture sections 1, 4 and 6; DR-4).
//
// Once per reference cycle the comparator says whether VCTRL is above VMID (up = 1). Above VMID
// the proportional path is pushing the ring faster, so the integral path takes capacitance off:
// up -> fine code down. The accumulator holds 8 integer bits (the fine code) and FRAC fractional
// bits; there is no dead zone.
//
//   acquiring gear (gear = 0): +-1 LSB every second cycle; when the decision reverses the
//     direction of the last step, no step is taken and the path holds HOLD cycles, so the
//     analog loop settles before the next look (no hunting at 13 ns of loop lag).
//     The NREV-th reversal switches to the locked gear.
//   locked gear (gear = 1): +-1/2^FRAC LSB every cycle into the fractional bits. The fine code is
//     the integer part plus the carry of a first-order sigma-delta modulator on the fractional
//     part (EXT more bits below it, the lowest one dithered by a 15-bit LFSR, fixed seed), so its
//     mean is the accumulator's value. RUN_UNLOCK decisions of one sign in a row (a drift of
//     RUN_UNLOCK/2^FRAC LSB) fall back to the acquiring gear.
//   clamps: the accumulator stays in [0, 255.0]; the modulator adds no carry at 255 (and none
//     at a zero fraction), so the fine code never wraps. clamp_lo / clamp_hi rise when a step is
//     refused at a rail and fall at the first step away from it.
//
// Until the first clock edge after reset, and on the cycle `load` is high, the accumulator's
// value is {preset, 0}: the fine output shows the preset during reset and the integral path
// steps from it at the first edge. gear_ovr_en forces the gear to gear_ovr.
// REF_CK domain (rising edge), active-low asynchronous reset.
`timescale 1ns / 1ps

module qlk_integ #(
    parameter int FRAC = 4,                // fractional bits: the locked step is 1/16 LSB
    parameter int EXT = 4,                 // modulator bits below FRAC; dither enters at the lowest
    parameter int HOLD = 16,               // acquiring: cycles held after a reversal
    parameter int NREV = 2,                // acquiring: reversals that switch to the locked gear
    parameter int RUN_UNLOCK = 32,         // locked: same-sign decisions that fall back (0: never)
    parameter logic [14:0] SEED = 15'h2A5B // LFSR seed, nonzero
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                en,          // 0 holds the accumulator and the gear state
    input  logic                up,          // comparator: VCTRL > VMID
    input  logic                load,        // take preset as the accumulator's value this cycle
    input  logic [7:0]          preset,
    input  logic                gear_ovr_en, // force the gear ...
    input  logic                gear_ovr,    // ... to this (1 = locked)
    output logic [7:0]          fine,        // to capbank_fine f[7:0]
    output logic [8+FRAC-1:0]   acc_o,       // accumulator read-back: integer.fraction
    output logic                clamp_lo,
    output logic                clamp_hi,
    output logic                gear         // 1 = locked gear
);
    localparam int W = 8 + FRAC;
    localparam int SDW = FRAC + EXT;
    localparam logic [W-1:0] ACC_MAX = {8'd255, {FRAC{1'b0}}};
    localparam logic [W-1:0] ONE_LSB = W'(1) << FRAC;
    localparam logic [W-1:0] ONE_FRAC = W'(1);
    localparam int HW = $clog2(HOLD + 1);
    localparam int RW = $clog2(NREV + 1);
    localparam int UW = $clog2(RUN_UNLOCK + 2);

    // state
    logic [W-1:0]   acc;
    logic           started;   // 0 until the first edge after reset
    logic           phase;     // acquiring: step when 0, every second cycle
    logic [HW-1:0]  hold;      // acquiring: cycles left to hold
    logic           dir_ok;    // a direction has been taken since the gear began
    logic           dir_dn;    // that direction: 1 = down
    logic [RW-1:0]  revs;      // acquiring: reversals so far
    logic [UW-1:0]  run;       // locked: decisions of one sign in a row
    logic           gear_q;
    logic [SDW-1:0] sd;        // modulator's error register
    logic [14:0]    lfsr;
    logic [7:0]     fine_q;
    logic           lo_q, hi_q;

    // next state
    logic [W-1:0]   acc_n;
    logic           phase_n, dir_ok_n, dir_dn_n, gear_n, lo_n, hi_n;
    logic [HW-1:0]  hold_n;
    logic [RW-1:0]  revs_n;
    logic [UW-1:0]  run_n;
    logic [SDW-1:0] sd_n;
    logic [7:0]     fine_n;

    // the state this cycle works from: a preset (before the first edge, or on load) restarts
    // the acquisition from {preset, 0}
    logic           fresh;
    logic [W-1:0]   acc_c;
    logic           gear_c;
    assign fresh  = !started || load;
    assign acc_c  = fresh ? {preset, {FRAC{1'b0}}} : acc;
    assign gear_c = gear_ovr_en ? gear_ovr : (fresh ? 1'b0 : gear_q);

    // one move of the accumulator, saturating at the rails; flags as described above
    function automatic logic [W+1:0] move(input logic [W-1:0] a, input logic dn,
                                          input logic [W-1:0] amount);
        // returns {refused_low, refused_high, new value}
        logic [W:0] s;
        if (dn) begin
            if (a < amount) return {1'b1, 1'b0, {W{1'b0}}};
            return {2'b00, a - amount};
        end
        s = {1'b0, a} + {1'b0, amount};
        if (s > {1'b0, ACC_MAX}) return {1'b0, 1'b1, ACC_MAX};
        return {2'b00, s[W-1:0]};
    endfunction

    logic           dn;
    logic [W+1:0]   mv;
    logic [SDW:0]   sd_sum;
    logic [SDW-1:0] sd_in;
    logic           carry;

    // up: VCTRL above VMID, the ring is slow: less capacitance, fine code down
    assign dn = up;

    always_comb begin
        acc_n    = acc_c;
        phase_n  = fresh ? 1'b0 : phase;
        hold_n   = fresh ? '0 : hold;
        dir_ok_n = fresh ? 1'b0 : dir_ok;
        dir_dn_n = fresh ? 1'b0 : dir_dn;
        revs_n   = fresh ? '0 : revs;
        run_n    = fresh ? '0 : run;
        gear_n   = gear_c;
        lo_n     = fresh ? 1'b0 : lo_q;
        hi_n     = fresh ? 1'b0 : hi_q;
        mv       = '0;
        if (en) begin
            if (!gear_c) begin
                // acquiring gear
                run_n = '0;
                if (hold_n != '0) begin
                    hold_n  = hold_n - 1'b1;
                    phase_n = 1'b0;
                end else if (!phase_n) begin
                    phase_n = 1'b1;
                    if (dir_ok_n && (dn != dir_dn_n)) begin
                        // reversal: no step; hold, or change gear at the NREV-th
                        dir_dn_n = dn;
                        if (32'(revs_n) + 1 >= NREV) begin
                            if (!gear_ovr_en) gear_n = 1'b1;
                            revs_n = '0;
                            dir_ok_n = 1'b0;
                        end else begin
                            revs_n = revs_n + 1'b1;
                            hold_n = HW'(HOLD);
                        end
                    end else begin
                        mv       = move(acc_c, dn, ONE_LSB);
                        acc_n    = mv[W-1:0];
                        dir_ok_n = 1'b1;
                        dir_dn_n = dn;
                    end
                end else begin
                    phase_n = 1'b0;
                end
            end else begin
                // locked gear: 1/2^FRAC LSB every cycle
                mv    = move(acc_c, dn, ONE_FRAC);
                acc_n = mv[W-1:0];
                if (dir_ok_n && (dn == dir_dn_n)) run_n = run_n + 1'b1;
                else run_n = UW'(1);
                dir_ok_n = 1'b1;
                dir_dn_n = dn;
                hold_n   = '0;
                phase_n  = 1'b0;
                revs_n   = '0;
                if (RUN_UNLOCK > 0 && 32'(run_n) >= RUN_UNLOCK && !gear_ovr_en) begin
                    // a drift the locked gear would chase too slowly: acquire again
                    gear_n   = 1'b0;
                    run_n    = '0;
                    dir_ok_n = 1'b0;
                end
            end
            if (mv[W+1]) lo_n = 1'b1;
            else if (acc_n > acc_c) lo_n = 1'b0;
            if (mv[W]) hi_n = 1'b1;
            else if (acc_n < acc_c) hi_n = 1'b0;
        end

        // first-order sigma-delta on the fraction (locked gear only), LFSR dither in the lowest
        // extension bit; no carry at the top rail or at a zero fraction, so no wrap and no bias
        sd_in  = {acc_n[FRAC-1:0], {EXT{1'b0}}};
        sd_sum = {1'b0, sd} + {1'b0, sd_in} + (SDW+1)'(lfsr[0] && (acc_n[FRAC-1:0] != '0));
        carry  = sd_sum[SDW] && (acc_n[W-1:FRAC] != 8'd255) && (acc_n[FRAC-1:0] != '0);
        if (gear_n) begin
            sd_n   = sd_sum[SDW-1:0];
            fine_n = acc_n[W-1:FRAC] + {7'd0, carry};
        end else begin
            sd_n   = '0;
            fine_n = acc_n[W-1:FRAC];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= '0;
            started <= 1'b0;
            phase   <= 1'b0;
            hold    <= '0;
            dir_ok  <= 1'b0;
            dir_dn  <= 1'b0;
            revs    <= '0;
            run     <= '0;
            gear_q  <= 1'b0;
            sd      <= '0;
            lfsr    <= SEED;
            fine_q  <= '0;
            lo_q    <= 1'b0;
            hi_q    <= 1'b0;
        end else begin
            started <= 1'b1;
            lfsr    <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};  // x^15 + x^14 + 1, maximal length
            acc     <= acc_n;
            phase   <= phase_n;
            hold    <= hold_n;
            dir_ok  <= dir_ok_n;
            dir_dn  <= dir_dn_n;
            revs    <= revs_n;
            run     <= run_n;
            gear_q  <= gear_n;
            sd      <= sd_n;
            fine_q  <= fine_n;
            lo_q    <= lo_n;
            hi_q    <= hi_n;
        end
    end

    assign fine     = started ? fine_q : preset;
    assign acc_o    = acc_c;
    assign clamp_lo = lo_q;
    assign clamp_hi = hi_q;
    assign gear     = gear_c;
endmodule
