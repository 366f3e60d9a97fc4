`timescale 1ps / 1fs

// the logic closed around the model at tt's block figures (tests/cases/model_tt.params)
module tb_model_tt;
    `include "tb_check.svh"
    `include "tb_model_loop.svh"

    localparam int COLD_LIMIT = 2500;   // 10 us
    localparam int HOLD = 200;

    int taken;
    logic [7:0] status, fine_before;
    int coarse_before;
    bit locked_once;

    initial begin
        // cold start at N = 32, then DR-4's hold checks
        reset_logic();
        settle(COLD_LIMIT, HOLD, taken);
        check(taken <= COLD_LIMIT, "cold_start_n32", $sformatf("locked for good after %0d cycles", taken));
        hold_checks(2000, 1250, "hold_n32");

        // DR-13: N = 28 written in standby, then wake
        write(4'h0, 8'h03);
        cycles(100);
        write(4'h0, 8'h02);
        cycles(100);
        write(4'h0, 8'h00);
        settle(COLD_LIMIT, HOLD, taken);
        check(taken <= COLD_LIMIT && !gsel, "channel_in_standby",
              $sformatf("locked for good at N = 28 %0d cycles after wake", taken));

        // DR-13: standby entered mid-search, then wake
        reset_logic();
        write(4'h0, 8'h01);
        // bias settle first, then 24 cycles into the search
        for (int n = 0; n < 1000; n++) begin
            read(4'h1, status);
            if (status[7:4] != 4'd0) break;
        end
        cycles(24);
        read(4'h1, status);
        check(status[7:4] == 4'd1, "search_running", $sformatf("state %0d before standby", status[7:4]));
        write(4'h0, 8'h03);
        cycles(100);
        write(4'h0, 8'h01);
        settle(COLD_LIMIT, HOLD, taken);
        check(taken <= COLD_LIMIT, "standby_mid_search", $sformatf("locked for good %0d cycles after wake", taken));

        // DR-11: reference stopped while locked; loss of lock within 8 divider cycles, codes kept
        fine_before = f;
        coarse_before = coarse_code();
        reference_on = 1'b0;
        cycles(8);
        check(lol && !lock, "ref_stop_locked", $sformatf("lock %b lol %b 8 cycles after the stop", lock, lol));
        check(coarse_code() == coarse_before && (int'(f) - int'(fine_before) <= 1 && int'(fine_before) - int'(f) <= 1),
              "ref_stop_codes", $sformatf("coarse %0d -> %0d, fine %0d -> %0d", coarse_before, coarse_code(),
                                          fine_before, f));
        reference_on = 1'b1;
        write(4'h1, 8'h02);
        settle(COLD_LIMIT, HOLD, taken);
        check(taken <= COLD_LIMIT, "ref_back_relock", $sformatf("locked for good %0d cycles after", taken));

        // DR-11: reference stopped in standby; codes kept, relock at wake
        write(4'h0, 8'h03);
        cycles(20);
        fine_before = f;
        coarse_before = coarse_code();
        reference_on = 1'b0;
        cycles(50);
        check(coarse_code() == coarse_before && f == fine_before, "ref_stop_standby_codes",
              $sformatf("coarse %0d -> %0d, fine %0d -> %0d", coarse_before, coarse_code(), fine_before, f));
        reference_on = 1'b1;
        cycles(20);
        write(4'h1, 8'h02);
        write(4'h0, 8'h01);
        settle(COLD_LIMIT, HOLD, taken);
        check(taken <= COLD_LIMIT, "ref_stop_standby_relock", $sformatf("locked for good %0d cycles after wake", taken));

        // a target outside every band: error status, no lock flag
        scale = 0.3;
        reset_logic();
        begin
            locked_once = 1'b0;
            for (int k = 0; k < 3000; k++) begin
                @(posedge clk);
                if (lock) locked_once = 1'b1;
            end
            read(4'h1, status);
            check(status[2] && !locked_once, "calibration_fails",
                  $sformatf("cal_error %b, lock seen %b", status[2], locked_once));
        end
        scale = 1.0;

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
