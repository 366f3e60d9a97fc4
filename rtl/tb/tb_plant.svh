// stand-in analog half for the logic benches, divided ring ratio:
// r = slow * STEP^(15 - coarse) * (1 - FINE_LSB * (fine - 128)) * (1 + RANGE * v) * M + drift,
// M = 32/28 when gsel is low (the same ring divided by 28); v = GAIN / RANGE * (detector + offset),
// the comparator deciding on the detector alone
`timescale 1ns / 1ps

module qlk_plant #(
    parameter real PERIOD = 4.0,
    parameter real LATE = 0.5,
    parameter real STEP = 1.062,
    parameter real FINE_LSB = 0.0006,
    parameter real RANGE = 0.019,
    parameter real GAIN = 0.45,      // proportional loop gain a cycle
    parameter real OFFSET = 0.02     // divider edge after the reference edge, in cycles
) (
    input  logic [14:0] t,
    input  logic [7:0]  f,
    input  logic        ota_en,
    input  logic        park,
    input  logic        ring_en,
    input  logic        div_en,
    input  logic        gsel,
    output logic        clk,
    output logic        clk_late,
    output logic        cmp_up,
    output logic        div_i,
    output logic        div_q
);
    localparam int SUBSTEPS = 80;
    localparam int LATE_SUB = int'(LATE / PERIOD * SUBSTEPS);

    real slow = 0.40;        // ratio at coarse 15, fine 128, VCTRL parked
    real drift = 0.0;
    real offset = 0.0;       // the OTA's input offset, in cycles of phase at the detector
    real detector = 0.0;     // cycles
    bit  reference_on = 1'b1;
    real phase = 0.0;        // divider, cycles
    real time_ref = 0.0;     // reference, cycles
    real v = 0.0;            // VCTRL against its reference, -1 .. 1 of the analog range
    real ratio = 0.0;
    int  coarse;
    int  cycles = 0;

    initial begin
        clk = 1'b0;
        clk_late = 1'b0;
        cmp_up = 1'b0;
        div_i = 1'b0;
        div_q = 1'b0;
    end

    function automatic real wrap(input real x);
        return x - $floor(x + 0.5);
    endfunction

    function automatic real ring_ratio();
        real r;
        r = slow;
        for (int i = coarse; i < 15; i++) r = r * STEP;
        r = r * (1.0 - FINE_LSB * ($itor(f) - 128.0)) * (1.0 + RANGE * v);
        if (!gsel) r = r * 32.0 / 28.0;
        r = r + drift;
        return r;
    endfunction

    always_comb begin
        coarse = 0;
        for (int i = 0; i < 15; i++) coarse += int'(t[i]);
    end

    int sub = 0;
    always begin
        #(PERIOD / SUBSTEPS);
        if (reference_on) begin
            sub = (sub + 1) % SUBSTEPS;
            time_ref = time_ref + 1.0 / SUBSTEPS;
            clk = sub < SUBSTEPS / 2;
            clk_late = sub >= LATE_SUB && sub < LATE_SUB + SUBSTEPS / 2;
            if (sub == 0) cycles++;
            if (sub == LATE_SUB) cmp_up = detector > 0.0;
        end
        detector = ring_en && div_en ? wrap(time_ref - phase - OFFSET) : 0.0;
        if (ota_en && !park) begin
            v = GAIN / RANGE * (detector + offset);
            if (v > 1.0) v = 1.0;
            if (v < -1.0) v = -1.0;
        end else begin
            v = 0.0;
        end
        ratio = ring_ratio();
        if (ring_en && div_en) begin
            phase = phase + ratio / SUBSTEPS;
            div_i = (phase - $floor(phase)) < 0.5;
            div_q = (phase - 0.25 - $floor(phase - 0.25)) < 0.5;
        end else begin
            phase = 0.0;
            div_i = 1'b0;
            div_q = 1'b0;
        end
    end
endmodule
