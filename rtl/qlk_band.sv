`timescale 1ns / 1ps

module qlk_band #(
    parameter int QUICK = 16,
    parameter int W = 64,
    parameter int HALF_STEP = 8,   // quadrant counts in half a coarse step over W cycles (3.1 %)
    parameter int DRIFT = 2,       // counts the analog path can take up (0.8 %)
    parameter int CENTRE_LO = 72,
    parameter int CENTRE_HI = 183,
    parameter int RECENTRES = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              step_up,
    input  logic              step_down,
    input  logic              refine,
    input  logic              abort,
    input  logic              load,
    input  logic [3:0]        load_coarse,
    input  logic [7:0]        load_fine,
    input  logic              done,
    input  logic signed [7:0] count,
    input  logic [7:0]        edges,
    input  logic              error,
    output logic              clear,
    output logic              quick,
    output logic [3:0]        coarse,
    output logic [14:0]       t,
    output logic [7:0]        fine,
    output logic              busy,
    output logic              found,
    output logic              fail
);
    typedef enum logic [2:0] {IDLE, EDGE, QUAD, FINE, VERIFY} state_t;

    state_t            state;
    logic [7:0]        code;
    logic [7:0]        bit_mask;
    logic signed [7:0] previous;
    logic [1:0]        recentres;

    function automatic logic [14:0] thermometer(input logic [3:0] value);
        for (int i = 0; i < 15; i++) thermometer[i] = 4'(i) < value;
    endfunction

    // a positive count is a fast divider, which wants more capacitance: a higher code;
    // an ambiguous quadrant count takes its sign from the edges
    logic signed [7:0] measured;
    always_comb begin
        if (!error) measured = count;
        else if (edges > (quick ? 8'(QUICK) : 8'(W))) measured = 8'sd127;
        else measured = -8'sd127;
    end

    logic [7:0] magnitude, previous_magnitude;
    assign magnitude          = measured < 0 ? 8'(-measured) : 8'(measured);
    assign previous_magnitude = previous < 0 ? 8'(-previous) : 8'(previous);

    localparam logic signed [7:0] HALF = 8'(HALF_STEP * QUICK / W);

    // bands to skip for an edge count in a 16-cycle window: ln(16 / (edges + 1)) / ln(1.065),
    // rounded down; 6.5 % is the widest coarse step, so a skip never passes the target
    function automatic logic [3:0] skip(input logic [7:0] counted);
        if (QUICK != 16) return 4'd1;
        case (counted)
            8'd0, 8'd1, 8'd2, 8'd3, 8'd4, 8'd5: return 4'd15;
            8'd6:    return 4'd13;
            8'd7:    return 4'd11;
            8'd8:    return 4'd9;
            8'd9:    return 4'd7;
            8'd10:   return 4'd5;
            8'd11:   return 4'd4;
            8'd12:   return 4'd3;
            8'd13:   return 4'd2;
            default: return 4'd1;
        endcase
    endfunction

    logic [3:0] faster;
    assign faster = coarse > skip(edges) ? coarse - skip(edges) : 4'd0;

    logic [7:0] trial;
    assign trial = code | bit_mask;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            coarse    <= 4'd8;
            t         <= thermometer(4'd8);
            fine      <= 8'd128;
            code      <= '0;
            bit_mask  <= '0;
            previous  <= '0;
            recentres <= '0;
            clear     <= 1'b0;
            quick     <= 1'b0;
            found     <= 1'b0;
            fail      <= 1'b0;
        end else begin
            clear <= 1'b0;
            found <= 1'b0;
            fail  <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else if (load) begin
                state  <= IDLE;
                coarse <= load_coarse;
                t      <= thermometer(load_coarse);
                fine   <= load_fine;
            end else if (start) begin
                // every thermometer line high is the most capacitance, the slowest band: start
                // there, so the dividers never count faster than the target needs
                state     <= EDGE;
                coarse    <= 4'd15;
                t         <= thermometer(4'd15);
                fine      <= 8'd128;
                recentres <= '0;
                clear     <= 1'b1;
                quick     <= 1'b1;
            end else if (step_up || step_down || refine) begin
                state     <= FINE;
                if (step_up || step_down) begin
                    coarse <= step_up ? coarse + 1'b1 : coarse - 1'b1;
                    t      <= thermometer(step_up ? coarse + 1'b1 : coarse - 1'b1);
                end
                code      <= '0;
                bit_mask  <= 8'h80;
                fine      <= 8'h80;
                recentres <= '0;
                clear     <= 1'b1;
                quick     <= 1'b0;
            end else if (done) begin
                case (state)
                    EDGE: begin
                        if (edges >= 8'(QUICK - QUICK / 8)) begin
                            state    <= QUAD;
                            previous <= -8'sd127;
                            clear    <= 1'b1;
                        end else if (coarse == 4'd0) begin
                            state <= IDLE;
                            fail  <= 1'b1;
                        end else begin
                            coarse <= faster;
                            t      <= thermometer(faster);
                            clear  <= 1'b1;
                        end
                    end
                    QUAD: begin
                        if (measured < -HALF && coarse != 4'd0) begin
                            previous <= measured;
                            coarse   <= coarse - 1'b1;
                            t        <= thermometer(coarse - 1'b1);
                            clear    <= 1'b1;
                        end else begin
                            // past the target: the slower band, if it was nearer
                            if (measured > HALF && coarse != 4'd15
                                    && previous_magnitude < magnitude) begin
                                coarse <= coarse + 1'b1;
                                t      <= thermometer(coarse + 1'b1);
                            end
                            state    <= FINE;
                            code     <= '0;
                            bit_mask <= 8'h80;
                            fine     <= 8'h80;
                            clear    <= 1'b1;
                            quick    <= 1'b0;
                        end
                    end
                    FINE, VERIFY: begin
                        // one count either way is within 0.78 %, inside the analog range at every
                        // corner; the last bits are below the count's resolution and cost a window each
                        if (state == FINE && magnitude > 8'd1) begin
                            if (measured > 0) code <= trial;
                            if (bit_mask == 8'h01) begin
                                state <= VERIFY;
                                fine  <= measured > 0 ? trial : code;
                            end else begin
                                bit_mask <= bit_mask >> 1;
                                fine     <= (measured > 0 ? trial : code) | (bit_mask >> 1);
                            end
                            clear <= 1'b1;
                        end else if (fine > 8'(CENTRE_HI) && coarse != 4'd15
                                     && recentres != 2'(RECENTRES)) begin
                            state     <= FINE;
                            coarse    <= coarse + 1'b1;
                            t         <= thermometer(coarse + 1'b1);
                            recentres <= recentres + 1'b1;
                            code      <= '0;
                            bit_mask  <= 8'h80;
                            fine      <= 8'h80;
                            clear     <= 1'b1;
                        end else if (fine < 8'(CENTRE_LO) && coarse != 4'd0
                                     && recentres != 2'(RECENTRES)) begin
                            state     <= FINE;
                            coarse    <= coarse - 1'b1;
                            t         <= thermometer(coarse - 1'b1);
                            recentres <= recentres + 1'b1;
                            code      <= '0;
                            bit_mask  <= 8'h80;
                            fine      <= 8'h80;
                            clear     <= 1'b1;
                        end else if (magnitude > 8'(DRIFT)) begin
                            state <= IDLE;
                            fail  <= 1'b1;
                        end else begin
                            state <= IDLE;
                            found <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    assign busy = state != IDLE;
endmodule
