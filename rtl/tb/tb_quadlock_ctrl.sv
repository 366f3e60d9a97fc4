// tb_quadlock_ctrl: self-checking bench of the logic's top, minimal cut (Icarus and Verilator).
//
// Reset values, the thermometer decode of every coarse code, the presets, gsel = n32, and the
// integral path closed through the top on a stand-in plant (the comparator says
// up = (y > target), y a first-order lag of the fine code). Every check prints PASS or FAIL;
// the last line is "RESULT checks=<n> failures=<n>". Lengths by cycle count.
`timescale 1ns / 1ps

module tb_quadlock_ctrl;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;  // falls at 0.2 ns: a power-up reset edge
    logic        cmp_up = 1'b0;
    logic        n32 = 1'b1;
    logic        ovr_en = 1'b0;
    logic [3:0]  ovr_coarse = 4'd3;
    logic [7:0]  ovr_fine = 8'd37;
    logic [14:0] t;
    logic [7:0]  f;
    logic        ota_en, park, gsel, ring_en, div_en, gear;

    quadlock_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cmp_up(cmp_up), .n32(n32), .ovr_en(ovr_en),
        .ovr_coarse(ovr_coarse), .ovr_fine(ovr_fine), .t(t), .f(f), .ota_en(ota_en),
        .park(park), .gsel(gsel), .ring_en(ring_en), .div_en(div_en), .gear(gear));

    always #2 clk = ~clk;  // 250 MHz reference

    `include "tb_check.svh"

    real y = 0.0;
    real target = 0.0;
    real alpha = 0.25;
    bit  plant_on = 1'b0;
    always @(negedge clk) begin
        if (plant_on) begin
            y = y + alpha * ($itor(f) - y);
            cmp_up <= (y > target);
        end
    end

    task automatic tick(input int n);
        repeat (n) @(posedge clk);
        #0.5;
    endtask

    function automatic logic [14:0] therm(input int c);
        return 15'((32'd1 << c) - 1);
    endfunction

    initial begin : main
        int bad;
        real s, mean_f;
        int fmin, fmax;

        // ---- 1. reset values, no override ----
        #0.2 rst_n = 1'b0;
        #1;
        check(t == therm(8) && f == 8'd128 && !ota_en && park && gsel && !ring_en && !div_en && !gear,
              "reset_values",
              $sformatf("t %b f %0d ota_en %0d park %0d gsel %0d ring_en %0d div_en %0d gear %0d", t, f,
                        ota_en, park, gsel, ring_en, div_en, gear));
        n32 = 1'b0;
        #1;
        check(!gsel, "gsel_n28", $sformatf("gsel %0d with n32 = 0", gsel));
        n32 = 1'b1;
        #1;
        check(gsel, "gsel_n32", $sformatf("gsel %0d with n32 = 1", gsel));

        // first edges after reset: the code steps from 128 at once (cmp_up = 1: down)
        cmp_up = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        tick(1);
        check(f == 8'd127 && t == therm(8), "runs_first_cycle",
              $sformatf("f %0d after the first edge with cmp_up = 1 (expect 127), t %b", f, t));
        tick(2);
        check(f == 8'd126 && ota_en && !park && ring_en && div_en, "running_values",
              $sformatf("f %0d after three edges (expect 126), ota_en %0d park %0d ring_en %0d div_en %0d",
                        f, ota_en, park, ring_en, div_en));

        // ---- 2. thermometer decode of every coarse code, and the presets ----
        bad = 0;
        ovr_en = 1'b1;
        for (int c = 0; c < 16; c++) begin
            rst_n = 1'b0;
            ovr_coarse = 4'(c);
            ovr_fine = 8'(37 + c);
            #1;
            if (t != therm(c) || f != 8'(37 + c)) begin
                bad++;
                $display("  code %0d in reset: t %b f %0d", c, t, f);
            end
            @(negedge clk) rst_n = 1'b1;
            tick(1);
            ovr_coarse = 4'(15 - c);  // taken at the first edge only
            tick(3);
            if (t != therm(c)) begin
                bad++;
                $display("  code %0d running: t %b", c, t);
            end
        end
        check(bad == 0, "thermometer_presets",
              $sformatf("%0d mismatches over coarse 0..15 (t0..t(c-1) high, preset kept after the first edge)", bad));

        // ---- 3. the integral path closed through the top ----
        rst_n = 1'b0;
        ovr_coarse = 4'd5;
        ovr_fine = 8'd40;
        target = 60.4;
        y = 40.0;
        plant_on = 1'b1;
        #1;
        @(negedge clk) rst_n = 1'b1;
        bad = -1;
        for (int k = 1; k <= 600; k++) begin
            tick(1);
            if (gear) begin
                bad = k;
                break;
            end
        end
        check(bad > 0, "top_locks", $sformatf("locked gear %0d cycles after reset, from 40 to 60.4", bad));
        tick(256);
        s = 0.0;
        fmin = 255;
        fmax = 0;
        for (int k = 0; k < 2048; k++) begin
            tick(1);
            s += $itor(f);
            if (int'(f) < fmin) fmin = int'(f);
            if (int'(f) > fmax) fmax = int'(f);
        end
        mean_f = s / 2048;
        check(mean_f - 60.4 < 1.0 / 16 && mean_f - 60.4 > -1.0 / 16 && fmax - fmin <= 2 && gear,
              "top_mean", $sformatf("mean f %f over 2048 cycles (target 60.4), f %0d..%0d, gear %0d",
                                    mean_f, fmin, fmax, gear));
        check(t == therm(5), "top_coarse_kept", $sformatf("t %b (coarse 5)", t));

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin : watchdog
        #100000;
        $display("FAIL watchdog: bench did not finish in 25000 cycles");
        $display("RESULT checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end
endmodule
