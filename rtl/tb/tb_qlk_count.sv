`timescale 1ns / 1ps
`include "tb_plant.svh"

module tb_qlk_count;
    logic              clk, clk_late, cmp_up, div_i, div_q;
    logic              rst_n = 1'b1;
    logic              clear = 1'b0;
    logic              quick = 1'b0;
    logic              done, error;
    logic signed [7:0] count;
    logic [7:0]        edges;

    // the ring runs open at coarse 15 and fine 128, so its ratio is the plant's slow value
    logic [14:0] t = '1;
    logic [7:0]  f = 8'd128;
    logic        ota_en = 1'b0, park = 1'b1, ring_en = 1'b0, div_en = 1'b0, gsel = 1'b1;

    qlk_count dut (.*);
    qlk_plant plant (.*);

    `include "tb_check.svh"

    task automatic restart_window(input bit short);
        @(negedge clk);
        quick = short;
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
    endtask

    task automatic window(output int value, output int counted, output bit flagged,
                          output int cycles);
        cycles = 0;
        do begin
            @(posedge clk);
            #0.1;
            cycles++;
        end while (!done && cycles < 200);
        value = int'(count);
        counted = int'(edges);
        flagged = error;
    endtask

    task automatic measure(input real ratio, input bit short, output int value, output int counted,
                           output bit flagged);
        int cycles;
        plant.slow = ratio;
        restart_window(short);
        window(value, counted, flagged, cycles);
    endtask

    int value, counted, cycles, low, high;
    bit flagged, any_flag;
    real ratio, worst_count, worst_edges;
    logic [31:0] seed;

    function automatic real next_fraction();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return $itor(seed[31:8]) / 16777216.0;
    endfunction

    initial begin
        #0.2 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        ring_en = 1'b1;
        div_en = 1'b1;

        // a window ends SETTLE + W cycles after a clear
        plant.slow = 1.0;
        restart_window(1'b0);
        window(value, counted, flagged, cycles);
        check(cycles == 4 + 64, "window_length", $sformatf("done %0d cycles after the clear (expect 68)", cycles));

        plant.slow = 1.0;
        low = 127;
        high = -127;
        any_flag = 0;
        for (int i = 0; i < 4; i++) begin
            window(value, counted, flagged, cycles);
            if (value < low) low = value;
            if (value > high) high = value;
            any_flag |= flagged;
        end
        check(low == 0 && high == 0 && !any_flag, "count_in_lock",
              $sformatf("count %0d..%0d over four back-to-back windows, error %0d", low, high, any_flag));

        // 8/256 fast: an eighth of a quadrant a cycle, 8 in 64 cycles
        measure(1.0 + 8.0 / 256.0, 1'b0, value, counted, flagged);
        check(value >= 7 && value <= 9 && !flagged, "count_fast",
              $sformatf("count %0d at +3.125 %% (expect 8 +- 1)", value));
        measure(1.0 - 8.0 / 256.0, 1'b0, value, counted, flagged);
        check(value >= -9 && value <= -7 && !flagged, "count_slow",
              $sformatf("count %0d at -3.125 %% (expect -8 +- 1)", value));
        measure(1.0 + 2.0 / 256.0, 1'b0, value, counted, flagged);
        check(value >= 1 && value <= 3 && !flagged, "count_small",
              $sformatf("count %0d at +0.78 %% (expect 2 +- 1)", value));
        measure(1.0 - 0.2, 1'b0, value, counted, flagged);
        check(value >= -52 && value <= -50 && !flagged, "count_large",
              $sformatf("count %0d at -20 %% (expect -51 +- 1)", value));

        // a quadrant and more a cycle is ambiguous
        measure(1.3, 1'b0, value, counted, flagged);
        check(flagged, "count_ambiguous", $sformatf("error %0d at +30 %%", flagged));
        measure(0.45, 1'b0, value, counted, flagged);
        check(flagged, "count_ambiguous_slow", $sformatf("error %0d at -55 %%", flagged));

        // DIV_I edges, any ratio, over windows that start at every phase of the divider
        low = 255;
        high = 0;
        for (int i = 0; i < 6; i++) begin
            measure(0.40 + 0.013 * i, 1'b1, value, counted, flagged);
            if (counted - int'(16.0 * (0.40 + 0.013 * i)) < low) low = counted - int'(16.0 * (0.40 + 0.013 * i));
            if (counted - int'(16.0 * (0.40 + 0.013 * i)) > high) high = counted - int'(16.0 * (0.40 + 0.013 * i));
        end
        check(low >= -1 && high <= 1, "edges_slow_bands",
              $sformatf("edges minus 16 r from %0d to %0d at r = 0.40 .. 0.465, quick windows", low, high));
        measure(1.75, 1'b1, value, counted, flagged);
        check(counted >= 27 && counted <= 29, "edges_fast",
              $sformatf("%0d edges in 16 cycles at r = 1.75 (expect 28 +- 1)", counted));
        measure(2.3, 1'b0, value, counted, flagged);
        check(counted >= 146 && counted <= 148, "edges_full_window",
              $sformatf("%0d edges in 64 cycles at r = 2.3 (expect 147 +- 1)", counted));

        // divider started at scattered phases against the reference, a fixed sequence
        seed = 32'd12345;
        worst_count = 0;
        worst_edges = 0;
        for (int i = 0; i < 16; i++) begin
            ring_en = 1'b0;
            repeat (1 + int'(77.0 * next_fraction())) #0.05;
            ring_en = 1'b1;
            ratio = 0.9 + 0.2 * next_fraction();
            measure(ratio, 1'b0, value, counted, flagged);
            if (value - 256.0 * (ratio - 1.0) > worst_count) worst_count = value - 256.0 * (ratio - 1.0);
            if (256.0 * (ratio - 1.0) - value > worst_count) worst_count = 256.0 * (ratio - 1.0) - value;
            if (counted - 64.0 * ratio > worst_edges) worst_edges = counted - 64.0 * ratio;
            if (64.0 * ratio - counted > worst_edges) worst_edges = 64.0 * ratio - counted;
        end
        check(worst_count < 1.5 && worst_edges < 1.5, "scattered_phases",
              $sformatf("16 starts, r = 0.9 .. 1.1: count off by %.2f, edges off by %.2f at most",
                        worst_count, worst_edges));

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin : timeout
        #40000;
        $display("FAIL timeout");
        $display("RESULT checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end
endmodule
