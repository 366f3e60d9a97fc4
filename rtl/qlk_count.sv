`timescale 1ns / 1ps

module qlk_count #(
    parameter int W = 64,          // one quadrant in W cycles is 1/(4 W) of f_ref: 0.39 % at 64
    parameter int QUICK = 16,
    parameter int SETTLE = 4
) (
    input  logic              clk,
    input  logic              clk_late,
    input  logic              rst_n,
    input  logic              div_i,
    input  logic              div_q,
    input  logic              clear,
    input  logic              quick,
    output logic              done,
    output logic signed [7:0] count,
    output logic [7:0]        edges,
    output logic              error
);
    localparam int LW = $clog2(W + SETTLE + 1);

    // quadrant, two flip-flops each on the comparator's clock
    logic [1:0] late_meta, late_sync;
    always_ff @(posedge clk_late or negedge rst_n) begin
        if (!rst_n) begin
            late_meta <= '0;
            late_sync <= '0;
        end else begin
            late_meta <= {div_i, div_q};
            late_sync <= late_meta;
        end
    end

    // the quadrant count aliases once the divider slips a quadrant a cycle (25 % off), so the
    // coarse search reads DIV_I edges, counted in the divider's domain and crossed Gray-coded
    logic [7:0] div_count, div_gray;
    always_ff @(posedge div_i or negedge rst_n) begin
        if (!rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 1'b1;
            div_gray  <= (div_count + 1'b1) ^ ((div_count + 1'b1) >> 1);
        end
    end

    logic [7:0] gray_meta, gray_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    logic [7:0] edge_now;
    always_comb begin
        for (int i = 0; i < 8; i++) edge_now[i] = ^(gray_sync >> i);
    end

    // (I, Q) runs 00 10 11 01 as the divider advances
    logic [1:0] quadrant, quadrant_q;
    assign quadrant = {late_sync[0], late_sync[1] ^ late_sync[0]};

    logic [1:0] delta;
    assign delta = quadrant - quadrant_q;

    logic [LW-1:0]     timer;
    logic              settling;
    logic signed [8:0] sum;
    logic [7:0]        edge_start;
    logic              error_q;
    logic signed [8:0] sum_n;
    logic              done_q;
    logic [LW-1:0]     length;

    assign length = quick ? LW'(QUICK) : LW'(W);

    always_comb begin
        case (delta)
            2'd1:    sum_n = sum + 9'sd1;
            2'd3:    sum_n = sum - 9'sd1;
            default: sum_n = sum;
        endcase
        if (sum_n > 9'sd127) sum_n = 9'sd127;
        if (sum_n < -9'sd127) sum_n = -9'sd127;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quadrant_q <= '0;
            timer      <= LW'(SETTLE);
            settling   <= 1'b1;
            sum        <= '0;
            edge_start <= '0;
            error_q    <= 1'b0;
            done_q     <= 1'b0;
            count      <= '0;
            edges      <= '0;
            error      <= 1'b0;
        end else begin
            quadrant_q <= quadrant;
            done_q     <= 1'b0;
            if (clear) begin
                timer    <= LW'(SETTLE);
                settling <= 1'b1;
            end else if (settling) begin
                if (timer <= LW'(1)) begin
                    settling   <= 1'b0;
                    timer      <= length;
                    sum        <= '0;
                    error_q    <= 1'b0;
                    edge_start <= edge_now;
                end else begin
                    timer <= timer - 1'b1;
                end
            end else if (timer == LW'(1)) begin
                done_q     <= 1'b1;
                count      <= sum_n[7:0];
                edges      <= edge_now - edge_start;
                error      <= error_q || delta == 2'd2;
                timer      <= length;
                sum        <= '0;
                error_q    <= 1'b0;
                edge_start <= edge_now;
            end else begin
                timer   <= timer - 1'b1;
                sum     <= sum_n;
                error_q <= error_q || delta == 2'd2;
            end
        end
    end
    // a window that ends as its reader asks for a new one is stale
    assign done = done_q && !clear;
endmodule
