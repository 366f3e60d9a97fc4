`timescale 1ps / 1fs

// the logic closed around the model at ss's block figures (tests/cases/model_ss.params)
module tb_model_ss;
    `include "tb_check.svh"
    `include "tb_model_loop.svh"

    localparam int COLD_LIMIT = 2500;   // 10 us
    localparam int RELOCK_LIMIT = 250;  // 1 us
    localparam real OTA_3SIGMA = 42.6e-3;

    int taken;

    initial begin
        cold_residual(0.02, COLD_LIMIT, "cold_residual_2pct");
        cold_residual(0.04, COLD_LIMIT, "cold_residual_4pct");
        cold_residual(0.065, COLD_LIMIT, "cold_residual_6p5pct");
        hold_checks(2000, 1250, "hold");

        scale = 1.0;
        kscale = 0.8;
        temp = temp0;
        reset_logic();
        settle(COLD_LIMIT, 200, taken);
        check(taken <= COLD_LIMIT, "cold_start_k0p8", $sformatf("locked for good after %0d cycles", taken));
        relock_case(temp0 - 25.0, RELOCK_LIMIT, "relock_k0p8_down");
        relock_case(temp0, RELOCK_LIMIT, "relock_k0p8_up");

        // a 25 C drift, beyond the analog range at ss, with the OTA's offset at 3 sigma either way
        wake_case(OTA_3SIGMA, temp0 - 25.0, RELOCK_LIMIT, 1'b0, "relock_k0p8_offset_pos");
        wake_case(-OTA_3SIGMA, temp0 - 25.0, RELOCK_LIMIT, 1'b0, "relock_k0p8_offset_neg");
        kscale = 1.0;

        clamp_case(1.12, COLD_LIMIT, "clamp_high");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
