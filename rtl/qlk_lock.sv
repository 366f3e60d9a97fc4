`timescale 1ns / 1ps

module qlk_lock #(
    parameter int LOCK_LEVEL = 5,   // 1/32 LSB
    parameter int WATCH = 4         // quiet divider cycles: lost 6 or 7 after the last reference edge
) (
    input  logic              clk,
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic              tracking,
    input  logic              start,
    input  logic              resume,       // a clean wake check: its count stands for the window
    input  logic              done,
    input  logic signed [7:0] count,
    input  logic              error,
    input  logic [3:0]        level,
    input  logic              clamp_event,
    input  logic              lol_clear,
    output logic              lock,
    output logic              lol,
    output logic              loss
);
    logic       armed;
    logic       clean;
    logic       lock_q, lol_q;
    logic       slip;
    logic       lost_meta, lost_sync, lost_ack;
    logic       ref_lost;
    logic       lost_event;

    // windows count once the sequencer restarts them after the pull-in
    assign slip       = tracking && done && armed && (count != 8'sd0 || error);
    assign lost_event = lost_sync && !lost_ack;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed     <= 1'b0;
            clean     <= 1'b0;
            lock_q    <= 1'b0;
            lol_q     <= 1'b0;
            lost_meta <= 1'b0;
            lost_sync <= 1'b0;
            lost_ack  <= 1'b0;
            loss      <= 1'b0;
        end else begin
            lost_meta <= ref_lost;
            lost_sync <= lost_meta;
            lost_ack  <= lost_sync;
            loss      <= slip || lost_event;

            if (resume) armed <= 1'b1;
            else if (!tracking) armed <= 1'b0;
            else if (start) armed <= 1'b1;

            // the last window counted zero; the level may reach 1/32 LSB after it
            if (resume) clean <= 1'b1;
            else if (!tracking || start || lost_event) clean <= 1'b0;
            else if (done) clean <= armed && count == 8'sd0 && !error;

            if (!tracking || slip || clamp_event || lost_event || level < 4'(LOCK_LEVEL))
                lock_q <= 1'b0;
            else if (clean)
                lock_q <= 1'b1;

            if (lost_event || (lock_q && (slip || clamp_event))) lol_q <= 1'b1;
            else if (lol_clear) lol_q <= 1'b0;
        end
    end

    // reference watchdog, on the divider's clock: a Gray count of reference cycles must move
    // within WATCH divider cycles; four bits, so a divider down at f_ref/8 still sees it move.
    // In standby the divider is gated and nothing runs it, but the reference domain that holds
    // the codes stops with the reference, and a wake (itself a reference-domain write) restarts
    // the divider, which arms the watchdog again within its first edges.
    logic [3:0] ref_count, ref_gray;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 1'b1;
            ref_gray  <= (ref_count + 1'b1) ^ ((ref_count + 1'b1) >> 1);
        end
    end

    localparam int CW = $clog2(WATCH + 1);

    logic [3:0]    gray_meta, gray_sync, gray_seen;
    logic          ack_meta, ack_sync;
    logic [CW-1:0] quiet;
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            gray_seen <= '0;
            ack_meta  <= 1'b0;
            ack_sync  <= 1'b0;
            quiet     <= '0;
            ref_lost  <= 1'b0;
        end else begin
            gray_meta <= ref_gray;
            gray_sync <= gray_meta;
            gray_seen <= gray_sync;
            ack_meta  <= lost_ack;
            ack_sync  <= ack_meta;
            if (gray_sync != gray_seen) quiet <= '0;
            else if (32'(quiet) < WATCH) quiet <= quiet + 1'b1;
            // held until the reference domain has seen it
            if (ref_lost && ack_sync) begin
                ref_lost <= 1'b0;
                quiet    <= '0;
            end else if (32'(quiet) + 1 >= WATCH && gray_sync == gray_seen) begin
                ref_lost <= 1'b1;
            end
        end
    end

    assign lock = lock_q && !ref_lost;
    assign lol  = lol_q || ref_lost;
endmodule
