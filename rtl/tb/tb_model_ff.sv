`timescale 1ps / 1fs

// the logic closed around the model at ff's block figures (tests/cases/model_ff.params)
module tb_model_ff;
    `include "tb_check.svh"
    `include "tb_model_loop.svh"

    localparam int COLD_LIMIT = 2500;   // 10 us
    localparam int RELOCK_LIMIT = 250;  // 1 us
    localparam real OTA_3SIGMA = 42.6e-3;

    initial begin
        cold_residual(0.02, COLD_LIMIT, "cold_residual_2pct");
        cold_residual(0.04, COLD_LIMIT, "cold_residual_4pct");
        // 6.5 % cannot be left at ff, where a band step is 6.06 %
        cold_residual(0.06, COLD_LIMIT, "cold_residual_6pct");
        hold_checks(2000, 1250, "hold");

        clamp_case(0.88, COLD_LIMIT, "clamp_low");
        channel_case(1'b0, COLD_LIMIT, "channel_32_to_28");
        channel_case(1'b1, COLD_LIMIT, "channel_28_to_32");

        // DR-46 at 3 sigma of the OTA's offset (the mismatch bench's 42.6 mV): with no drift the
        // wake resumes at either sign; a 25 C drift, inside the analog range here, restarts
        wake_case(OTA_3SIGMA, temp0, RELOCK_LIMIT, 1'b1, "wake_offset_pos");
        wake_case(-OTA_3SIGMA, temp0, RELOCK_LIMIT, 1'b1, "wake_offset_neg");
        wake_case(OTA_3SIGMA, temp0 + 25.0, RELOCK_LIMIT, 1'b0, "wake_drift_offset_pos");
        wake_case(-OTA_3SIGMA, temp0 + 25.0, RELOCK_LIMIT, 1'b0, "wake_drift_offset_neg");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
