`timescale 1ns / 1ps
`include "tb_plant.svh"

module tb_reset;
    `include "tb_host.svh"
    `include "tb_check.svh"

    int unknown_in_reset, unknown_after;
    bit found;

    // two-state simulators see no unknowns, so this bench only proves anything under Icarus
    task automatic any_unknown(output bit found);
        found = 1'b0;
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a);
            #0.001;
            if (^reg_rdata === 1'bx) found = 1'b1;
        end
        if (^{t, f, ota_en, park, gsel, ring_en, div_en, lock, lol, level} === 1'bx) found = 1'b1;
    endtask

    initial begin
        plant.slow = 0.52;
        #0.3 rst_n = 1'b0;
        #0.5;
        unknown_in_reset = 0;
        for (int i = 0; i < 20; i++) begin
            any_unknown(found);
            if (found) unknown_in_reset++;
            #1;
        end
        check(unknown_in_reset == 0, "known_in_reset",
              $sformatf("%0d of 20 samples in reset had an unknown output", unknown_in_reset));
        rst_n = 1'b1;
        unknown_after = 0;
        for (int i = 0; i < 1500; i++) begin
            tick(1);
            any_unknown(found);
            if (found) unknown_after++;
        end
        check(unknown_after == 0, "known_after_release",
              $sformatf("%0d of 1500 cycles after release had an unknown output, state %0d lock %0d",
                        unknown_after, state(), lock));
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
