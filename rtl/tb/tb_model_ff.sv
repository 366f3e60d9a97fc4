`timescale 1ps / 1fs

// the logic closed around the model at ff's block figures (tests/cases/model_ff.params)
module tb_model_ff;
    `include "tb_check.svh"
    `include "tb_model_loop.svh"

    localparam int COLD_LIMIT = 2500;   // 10 us

    initial begin
        cold_residual(0.02, COLD_LIMIT, "cold_residual_2pct");
        cold_residual(0.04, COLD_LIMIT, "cold_residual_4pct");
        // 6.5 % cannot be left at ff, where a band step is 6.06 %
        cold_residual(0.06, COLD_LIMIT, "cold_residual_6pct");
        hold_checks(2000, 1250, "hold");

        clamp_case(0.88, COLD_LIMIT, "clamp_low");
        channel_case(1'b0, COLD_LIMIT, "channel_32_to_28");
        channel_case(1'b1, COLD_LIMIT, "channel_28_to_32");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
