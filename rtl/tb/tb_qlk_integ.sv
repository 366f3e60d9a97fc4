// tb_qlk_integ: self-checking bench of the integral path (DR-4), Icarus and Verilator.
//
// A stand-in plant replaces the analog loop and the comparator: y is the ring's frequency
// error seen through the proportional path, a first-order lag of the fine code (alpha per
// reference cycle; 1 = no lag), and the comparator says up = (y > target), so the path must
// bring the fine code's mean to the target. The plant updates on the falling edge, as the
// comparator decides T/8 after the edge and the logic samples on the next rising edge.
// Every check prints PASS or FAIL with its figures; the last line is
// "RESULT checks=<n> failures=<n>". Fixed seed (the DUT's LFSR), lengths by cycle count.
`timescale 1ns / 1ps

module tb_qlk_integ;
    localparam int FRAC = 4;
    localparam int HOLD = 16;
    localparam int RUN_UNLOCK = 32;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;  // falls at 0.2 ns: a power-up reset edge
    logic        en = 1'b1;
    logic        up = 1'b0;
    logic        load = 1'b0;
    logic [7:0]  preset = 8'd100;
    logic        gov_en = 1'b0;
    logic        gov = 1'b0;
    logic [7:0]  fine;
    logic [11:0] acc;
    logic        clo, chi, gear;

    qlk_integ #(.FRAC(FRAC), .HOLD(HOLD), .RUN_UNLOCK(RUN_UNLOCK)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .up(up), .load(load), .preset(preset),
        .gear_ovr_en(gov_en), .gear_ovr(gov), .fine(fine), .acc_o(acc),
        .clamp_lo(clo), .clamp_hi(chi), .gear(gear));

    always #2 clk = ~clk;  // 250 MHz reference, 4 ns

    // ---- checks ----
    `include "tb_check.svh"

    // ---- plant ----
    real y = 100.0;
    real target = 0.0;
    real alpha = 1.0;
    bit  plant_on = 1'b0;
    always @(negedge clk) begin
        if (plant_on) begin
            y = y + alpha * ($itor(fine) - y);
            up <= (y > target);
        end
    end

    // ---- invariants, every cycle (assertions) ----
    int   inv_fail = 0;
    logic [7:0] fine_prev = 8'd0;
    bit   inv_on = 1'b0;
    bit   load_seen = 1'b0;
    always @(posedge clk) begin
        load_seen = load;  // a load at this edge may jump the code
        #1;
        if (inv_on && rst_n && !load) begin
            // no wrap: the fine code moves by at most 2 codes a cycle (step plus modulator carry)
            if ((fine > fine_prev ? fine - fine_prev : fine_prev - fine) > 8'd2 && !load_seen) begin
                inv_fail++;
                $display("ASSERT wrap: fine %0d -> %0d at %0t", fine_prev, fine, $time);
            end
            // the fine code is the integer part, plus at most the modulator's carry
            if (!(fine == acc[11:FRAC] || (gear && fine == acc[11:FRAC] + 8'd1))) begin
                inv_fail++;
                $display("ASSERT code: fine %0d, acc %0d/16, gear %0d at %0t", fine, acc, gear, $time);
            end
            if (chi && fine != 8'd255) begin
                inv_fail++;
                $display("ASSERT clamp_hi with fine %0d at %0t", fine, $time);
            end
            if (clo && fine != 8'd0) begin
                inv_fail++;
                $display("ASSERT clamp_lo with fine %0d at %0t", fine, $time);
            end
        end
        fine_prev = fine;
    end

    // wait n rising edges, then let the registers settle
    task automatic tick(input int n);
        repeat (n) @(posedge clk);
        #0.5;
    endtask

    // statistics of the fine code over n cycles
    real mean_f;
    int  fmin, fmax, imin, imax;
    task automatic stats(input int n);
        real s;
        s = 0.0;
        fmin = 255; fmax = 0; imin = 255; imax = 0;
        for (int k = 0; k < n; k++) begin
            tick(1);
            s += $itor(fine);
            if (int'(fine) < fmin) fmin = int'(fine);
            if (int'(fine) > fmax) fmax = int'(fine);
            if (int'(acc[11:FRAC]) < imin) imin = int'(acc[11:FRAC]);
            if (int'(acc[11:FRAC]) > imax) imax = int'(acc[11:FRAC]);
        end
        mean_f = s / n;
    endtask

    // run until gear == g (at most n cycles); waited = the cycles taken, -1 if never
    int waited;
    task automatic wait_gear(input bit g, input int n);
        waited = -1;
        for (int k = 1; k <= n; k++) begin
            tick(1);
            if (gear == g) begin
                waited = k;
                break;
            end
        end
    endtask

    initial begin : main
        int k0, held, ok_cnt, bad_steps, e;
        real err;
        string s;

        // ---- 1. reset values ----
        #0.2 rst_n = 1'b0;
        #1;
        check(fine == 8'd100 && acc == {8'd100, 4'd0} && gear == 1'b0 && !clo && !chi,
              "reset_values", $sformatf("fine %0d acc %0d/16 gear %0d clamps %0d%0d (expect 100, 1600, 0, 00)",
                                        fine, acc, gear, clo, chi));

        // ---- 2. acquiring gear: +1 LSB every second cycle from the first edge ----
        target = 120.5;
        alpha = 1.0;
        y = 100.0;
        up = 1'b0;
        plant_on = 1'b1;
        inv_on = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        ok_cnt = 0;
        k0 = 0;
        for (int k = 1; k <= 41; k++) begin
            tick(1);
            if (int'(fine) == 100 + (k + 1) / 2) ok_cnt++;
            if (fine == 8'd121 && k0 == 0) k0 = k;
        end
        check(ok_cnt == 41 && gear == 1'b0, "acq_slope",
              $sformatf("%0d of 41 cycles on 100 + ceil(k/2), gear %0d", ok_cnt, gear));

        // ---- 3. reversal hold and the switch to the locked gear ----
        // fine reached 121 > target at edge k0 (= 41): then an idle edge, the reversal edge
        // (no step), HOLD held edges, and the step back on the next one
        held = 0;
        while (fine == 8'd121 && held < 100) begin
            tick(1);
            held++;
        end
        held = held + (41 - k0);  // edges already spent at 121 inside the loop above
        check(k0 == 41 && held == HOLD + 3 && fine == 8'd120 && gear == 1'b0, "acq_reversal_hold",
              $sformatf("121 reached on edge %0d, left on the %0d-th edge after (expect %0d: idle, reversal, %0d held, step), then %0d, gear %0d",
                        k0, held, HOLD + 3, HOLD, fine, gear));
        tick(1);
        check(gear == 1'b0, "gear_not_early", $sformatf("gear %0d one cycle after the step back", gear));
        tick(1);
        check(gear == 1'b1, "gear_locks_2nd_reversal",
              $sformatf("gear %0d at the second reversal (NREV = 2)", gear));

        // ---- 4. locked gear: 1/16 LSB every cycle ----
        bad_steps = 0;
        for (int k = 0; k < 200; k++) begin
            logic [11:0] a0;
            a0 = acc;
            tick(1);
            if ((acc > a0 ? acc - a0 : a0 - acc) != 12'd1) bad_steps++;
        end
        check(bad_steps == 0 && gear == 1'b1, "locked_step_1_16",
              $sformatf("%0d of 200 cycles did not move the accumulator by exactly 1/16 LSB", bad_steps));

        // ---- 5. sigma-delta mean and peak-to-peak after lock, lagging plant ----
        for (int t = 0; t < 3; t++) begin
            real tg;
            tg = (t == 0) ? 120.3125 : (t == 1) ? 77.7 : 200.03;
            target = tg;
            alpha = 0.25;
            load = 1'b1;
            preset = 8'(int'(tg) + ((t == 1) ? -6 : 5));
            tick(1);
            load = 1'b0;
            wait_gear(1'b1, 600);
            check(waited > 0, $sformatf("lock_%0d", t), $sformatf("locked gear after %0d cycles, target %f", waited, tg));
            tick(256);
            stats(4096);
            err = mean_f - tg;
            check(err < 1.0 / 16 && err > -1.0 / 16, $sformatf("sd_mean_%0d", t),
                  $sformatf("mean fine %f over 4096 cycles, target %f, error %f LSB (limit 1/16)", mean_f, tg, err));
            check(imax - imin <= 1 && fmax - fmin <= 2 && gear == 1'b1, $sformatf("locked_pp_%0d", t),
                  $sformatf("integer part %0d..%0d (pp limit 1), fine %0d..%0d (pp limit 1 + dither = 2)",
                            imin, imax, fmin, fmax));
        end

        // ---- 6. a drift beyond the locked gear: back to acquiring, then relock ----
        target = 140.25;
        wait_gear(1'b0, RUN_UNLOCK + 8);
        check(waited > 0 && waited <= RUN_UNLOCK + 2, "gear_fallback",
              $sformatf("acquiring again %0d cycles after a 60 LSB jump (RUN_UNLOCK %0d)", waited, RUN_UNLOCK));
        wait_gear(1'b1, 400);
        tick(256);
        stats(1024);
        check(waited > 0 && (mean_f - 140.25) < 1.0 / 16 && (mean_f - 140.25) > -1.0 / 16, "relock",
              $sformatf("relocked after %0d cycles, mean %f (target 140.25)", waited, mean_f));

        // ---- 7. enable low holds the accumulator ----
        en = 1'b0;
        begin
            logic [11:0] a0;
            bit moved;
            a0 = acc;
            moved = 1'b0;
            for (int k = 0; k < 64; k++) begin
                target = (k % 2 == 1) ? 0.0 : 255.0;
                tick(1);
                if (acc != a0) moved = 1'b1;
            end
            check(!moved, "enable_hold", $sformatf("accumulator %s over 64 cycles with en = 0",
                                                   moved ? "moved" : "held"));
        end
        en = 1'b1;

        // ---- 8. clamps: top rail in both gears ----
        alpha = 1.0;
        target = 400.0;
        preset = 8'd250;
        load = 1'b1;
        tick(1);
        load = 1'b0;
        tick(40);
        check(fine == 8'd255 && chi && !clo, "clamp_hi_acquiring",
              $sformatf("fine %0d clamp_hi %0d clamp_lo %0d", fine, chi, clo));
        gov_en = 1'b1;
        gov = 1'b1;
        stats(300);
        check(fmin == 255 && fmax == 255 && chi && gear, "clamp_hi_locked",
              $sformatf("fine %0d..%0d over 300 locked cycles at the rail, clamp_hi %0d", fmin, fmax, chi));
        target = 254.5;
        tick(3);
        check(!chi && fine >= 8'd254, "clamp_hi_release",
              $sformatf("clamp_hi %0d after the first step down, fine %0d", chi, fine));
        // bottom rail
        gov_en = 1'b0;
        target = -100.0;
        preset = 8'd5;
        load = 1'b1;
        tick(1);
        load = 1'b0;
        tick(20);
        check(fine == 8'd0 && clo && !chi, "clamp_lo_acquiring",
              $sformatf("fine %0d clamp_lo %0d clamp_hi %0d", fine, clo, chi));
        gov_en = 1'b1;
        gov = 1'b1;
        stats(300);
        check(fmin == 0 && fmax == 0 && clo && gear, "clamp_lo_locked",
              $sformatf("fine %0d..%0d over 300 locked cycles at the rail, clamp_lo %0d", fmin, fmax, clo));
        target = 0.5;
        tick(3);
        check(!clo && fine <= 8'd1, "clamp_lo_release",
              $sformatf("clamp_lo %0d after the first step up, fine %0d", clo, fine));
        gov_en = 1'b0;

        // ---- 9. load: restarts acquisition from the preset ----
        target = 60.0;
        preset = 8'd50;
        load = 1'b1;
        tick(1);
        load = 1'b0;
        check((fine == 8'd51 || fine == 8'd49) && gear == 1'b0 && acc[FRAC-1:0] == '0, "load_preset",
              $sformatf("fine %0d (expect 50 +- 1 step), gear %0d", fine, gear));

        // ---- 10. reset during operation ----
        rst_n = 1'b0;
        preset = 8'd33;
        #1;
        check(fine == 8'd33 && gear == 1'b0 && !clo && !chi, "reset_async",
              $sformatf("fine %0d gear %0d clamps %0d%0d during reset", fine, gear, clo, chi));

        check(inv_fail == 0, "invariants", $sformatf("%0d assertion failures (wrap, code, clamp flags)", inv_fail));
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin : watchdog
        #200000;
        $display("FAIL watchdog: bench did not finish in 50000 cycles");
        $display("RESULT checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end
endmodule
