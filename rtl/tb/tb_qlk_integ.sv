`timescale 1ns / 1ps

module tb_qlk_integ;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       up = 1'b0;
    logic       load = 1'b0;
    logic [7:0] load_fine = 8'd100;
    logic [3:0] load_level = 4'd0;
    logic       restart = 1'b0;
    logic [3:0] wait_cycles = 4'd8;
    logic [7:0] fine, code, frac;
    logic [3:0] level;
    logic       clamp_lo, clamp_hi;

    qlk_integ dut (.*);

    always #2 clk = ~clk;

    `include "tb_check.svh"

    // inputs change on the falling edge, results are read after the rising one
    task automatic tick(input int n);
        repeat (n) begin
            @(posedge clk);
            #0.5;
        end
    endtask

    task automatic preset(input logic [7:0] value, input logic [3:0] lev);
        @(negedge clk);
        load_fine = value;
        load_level = lev;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    function automatic real acc_value();
        return $itor(code) + $itor(frac) / 256.0;
    endfunction

    // the code must never wrap: at most a back-step of 7.5 LSB and a carry a cycle
    int         jumps = 0;
    logic [7:0] fine_last = 8'd128;
    always @(posedge clk) begin
        #0.1;
        if (rst_n && !load && (fine > fine_last ? fine - fine_last : fine_last - fine) > 8'd9) begin
            jumps++;
            $display("ASSERT fine jumped %0d -> %0d at %0t", fine_last, fine, $time);
        end
        fine_last = fine;
    end

    int  steps, edges_seen, first, gap_bad;
    real held, moved, total;
    int  fine_min, fine_max;

    initial begin
        #0.2 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        tick(1);
        check(fine == 8'd128 && code == 8'd128 && frac == 8'd0 && level == 4'd0 && !clamp_lo && !clamp_hi,
              "reset_state", $sformatf("fine %0d code %0d frac %0d level %0d", fine, code, frac, level));

        // 1 LSB every second cycle
        up = 1'b0;
        en = 1'b1;
        preset(8'd100, 4'd0);
        steps = 0;
        gap_bad = 0;
        for (int i = 0; i < 40; i++) begin
            held = acc_value();
            tick(1);
            moved = acc_value();
            if (moved - held == 1.0) begin
                steps++;
                if (i % 2 != 0) gap_bad++;
            end else if (moved != held) gap_bad++;
        end
        check(steps == 20 && gap_bad == 0 && code == 8'd120 && level == 4'd0, "level0_every_second",
              $sformatf("%0d steps of 1 LSB in 40 cycles, %0d off the pattern, code %0d", steps, gap_bad, code));

        // reversal at level 0 after a walk of 20 steps: halve, back WAIT / 2 steps and one step
        // in 16 walked (4 + 1), hold 16 cycles
        up = 1'b1;
        held = acc_value();
        tick(1);
        moved = acc_value() - held;
        held = acc_value();
        first = -1;
        for (int i = 0; i < 30 && first < 0; i++) begin
            tick(1);
            if (acc_value() != held) first = i + 2;
        end
        check(level == 4'd1 && moved == -5.0 && first == 18 && acc_value() == held - 0.5, "reversal_hold",
              $sformatf("level %0d, back %.3f at the reversal (expect -5), next move %0d cycles after it (expect 18) by %.3f",
                        level, moved, first, acc_value() - held));

        // level 1 keeps every second cycle
        held = acc_value();
        tick(8);
        check(acc_value() == held - 2.0 && level == 4'd1, "level1_every_second",
              $sformatf("%.3f LSB in 8 cycles at level 1 (expect -2.0)", acc_value() - held));

        // reversal at level 1: back WAIT / 2 half steps, level 2 after a hold, then one step per
        // WAIT + 1 cycles
        up = 1'b0;
        wait_cycles = 4'd5;
        held = acc_value();
        tick(2);
        moved = acc_value() - held;
        tick(18);
        check(level == 4'd2 && moved == 1.25, "reversal_level2",
              $sformatf("level %0d, back %.3f at the reversal (expect 1.25)", level, moved));
        held = acc_value();
        steps = 0;
        for (int i = 0; i < 60; i++) begin
            total = acc_value();
            tick(1);
            if (acc_value() != total) steps++;
        end
        check(steps == 10 && acc_value() - held == 2.5, "wait_before_decision",
              $sformatf("%0d steps in 60 cycles at WAIT = 5 (expect 10), %.4f LSB (expect 2.5)",
                        steps, acc_value() - held));

        // reversal at level 2 and below: halve and step the other way at once
        wait_cycles = 4'd0;
        tick(8);
        up = 1'b1;
        held = acc_value();
        tick(1);
        check(level == 4'd3 && acc_value() == held - 0.125, "reversal_halves",
              $sformatf("level %0d, step %.4f (expect level 3, -0.125)", level, acc_value() - held));

        // down to 1/256 LSB and no further
        for (int i = 0; i < 12; i++) begin
            up = ~up;
            tick(1);
        end
        held = acc_value();
        up = ~up;
        tick(1);
        check(level == 4'd8 && (acc_value() - held == 1.0 / 256.0 || held - acc_value() == 1.0 / 256.0),
              "floor_1_256", $sformatf("level %0d after 13 reversals, step %.5f", level,
                                       acc_value() - held));

        // 64 same-sign decisions go up one level only
        up = 1'b0;
        wait_cycles = 4'd0;
        en = 1'b1;
        preset(8'd120, 4'd6);
        tick(63);
        check(level == 4'd6, "run_63_holds", $sformatf("level %0d after 63 decisions", level));
        tick(1);
        check(level == 4'd5, "run_64_up_one", $sformatf("level %0d after 64 decisions (expect 5)", level));
        tick(64);
        check(level == 4'd4, "run_128_up_one", $sformatf("level %0d after 128 decisions (expect 4)", level));

        // restart
        restart = 1'b1;
        tick(1);
        restart = 1'b0;
        check(level == 4'd0, "restart_level0", $sformatf("level %0d", level));

        // sigma-delta mean of a held fraction
        up = 1'b0;
        en = 1'b1;
        preset(8'd77, 4'd8);
        tick(60);
        en = 1'b0;
        total = 0.0;
        fine_min = 255;
        fine_max = 0;
        for (int i = 0; i < 4096; i++) begin
            tick(1);
            total += $itor(fine);
            if (int'(fine) < fine_min) fine_min = int'(fine);
            if (int'(fine) > fine_max) fine_max = int'(fine);
        end
        check(code == 8'd77 && frac == 8'd60 && total / 4096.0 - acc_value() < 1.0 / 64.0
              && acc_value() - total / 4096.0 < 1.0 / 64.0 && fine_min == 77 && fine_max == 78,
              "sigma_delta_mean", $sformatf("mean %.4f against %.4f, fine %0d..%0d",
                                             total / 4096.0, acc_value(), fine_min, fine_max));

        // a whole code does not dither
        preset(8'd200, 4'd8);
        fine_min = 255;
        fine_max = 0;
        for (int i = 0; i < 256; i++) begin
            tick(1);
            if (int'(fine) < fine_min) fine_min = int'(fine);
            if (int'(fine) > fine_max) fine_max = int'(fine);
        end
        check(fine_min == 200 && fine_max == 200, "whole_code_still",
              $sformatf("fine %0d..%0d at 200.0", fine_min, fine_max));

        // clamps
        up = 1'b0;
        en = 1'b1;
        preset(8'd253, 4'd0);
        tick(12);
        check(code == 8'd255 && frac == 8'd0 && clamp_hi && !clamp_lo && fine == 8'd255, "clamp_high",
              $sformatf("code %0d.%0d fine %0d clamp_hi %0d", code, frac, fine, clamp_hi));
        preset(8'd255, 4'd8);
        fine_max = 0;
        for (int i = 0; i < 300; i++) begin
            tick(1);
            if (fine != 8'd255) fine_max++;
        end
        check(fine_max == 0 && clamp_hi && code == 8'd255, "clamp_high_fine",
              $sformatf("%0d cycles off 255 at the top rail at 1/256 LSB", fine_max));
        up = 1'b1;
        tick(2);
        check(!clamp_hi && code == 8'd254, "clamp_high_release",
              $sformatf("clamp_hi %0d code %0d.%0d after a step down", clamp_hi, code, frac));
        preset(8'd2, 4'd0);
        tick(12);
        check(code == 8'd0 && frac == 8'd0 && clamp_lo && !clamp_hi && fine == 8'd0, "clamp_low",
              $sformatf("code %0d.%0d fine %0d clamp_lo %0d", code, frac, fine, clamp_lo));

        // a turn one step after the last goes back that step only, not WAIT / 2 steps
        up = 1'b0;
        en = 1'b1;
        wait_cycles = 4'd8;
        preset(8'd100, 4'd0);
        tick(1);
        held = acc_value();
        up = 1'b1;
        tick(3);
        check(held == 101.0 && acc_value() == 100.0 && level == 4'd1, "reversal_back_bounded",
              $sformatf("one step to %.3f, then %.3f at level %0d after the turn (expect 101, 100 at level 1)",
                        held, acc_value(), level));

        // the sign after the hold starts a new walk at the same level: a turn there takes no
        // level and no step back, it steps the new way every second cycle
        up = 1'b0;
        tick(24);
        check(level == 4'd1 && acc_value() == 102.5, "hold_turn_walks",
              $sformatf("level %0d, code %.3f 25 cycles after the turn (expect level 1, 102.5: five half steps after the 16-cycle hold)", level, acc_value()));

        // a turn after a walk of 40 steps goes back WAIT / 2 steps and the long walk's share,
        // one step in 16 walked but at most 2 (4 + 2)
        up = 1'b0;
        wait_cycles = 4'd8;
        preset(8'd100, 4'd0);
        tick(80);
        held = acc_value();
        up = 1'b1;
        tick(1);
        moved = acc_value() - held;
        check(held == 140.0 && moved == -6.0 && level == 4'd1, "reversal_long_walk",
              $sformatf("40 steps to %.3f, back %.3f at the turn, level %0d (expect 140, -6, level 1)",
                        held, moved, level));

        // en low holds everything
        en = 1'b0;
        up = 1'b0;
        preset(8'd90, 4'd3);
        tick(50);
        check(code == 8'd90 && frac == 8'd0 && level == 4'd3, "enable_holds",
              $sformatf("code %0d.%0d level %0d after 50 cycles disabled", code, frac, level));

        check(jumps == 0, "no_wrap", $sformatf("%0d jumps of more than 9 codes", jumps));
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin : timeout
        #100000;
        $display("FAIL timeout");
        $display("RESULT checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end
endmodule
