`timescale 1ns / 1ps
`include "tb_plant.svh"

module tb_quadlock_ctrl;
    `include "tb_host.svh"
    `include "tb_check.svh"

    logic [7:0] data, status;
    int cycles, low, high, least, worst_time, code_low, code_high;
    bit dropped, ok;
    real ratio;

    initial begin
        power_up(0.52);
        tick(1);

        // registers after reset
        reg_read(CTRL, data);
        ok = data == 8'h01;
        reg_read(COARSE, data);
        ok &= data == 8'h08;
        reg_read(FINE, data);
        ok &= data == 8'h80;
        reg_read(LEVEL, data);
        ok &= data == 8'h00;
        reg_read(WAIT, data);
        ok &= data == 8'h08;
        reg_read(STATUS, status);
        ok &= status == 8'h00;
        check(ok && gsel && !ring_en && !div_en && !ota_en && park && t == 15'h00FF && f == 8'd128,
              "reset_registers", $sformatf("status %02h gsel %0d ring_en %0d park %0d t %04h f %0d",
                                           status, gsel, ring_en, park, t, f));

        // cold start from the slow end
        wait_lock(4000, cycles);
        reg_read(STATUS, status);
        check(lock && status[0] && state() == TRACK && level >= 4'd5 && int'(dut.code) >= 72
              && int'(dut.code) <= 183 && cycles + 2 < 2500, "cold_start",
              $sformatf("lock after %0d cycles (%.2f us), coarse %0d, code %0d, level %0d, status %02h",
                        cycles + 2, (cycles + 2) * 0.004, coarse(), dut.code, level, status));
        hold(1000, low, high, least, dropped);
        check(!dropped && high - low <= 2 && least >= 5, "lock_holds",
              $sformatf("fine %0d..%0d, lowest level %0d over 1000 cycles, lock dropped %0d",
                        low, high, least, dropped));
        reg_read(COUNT, data);
        reg_read(FINE, status);
        check(data == 8'h00 && status == dut.code, "read_back",
              $sformatf("COUNT %02h, FINE %0d against code %0d", data, status, dut.code));

        // cold starts with the ring moved across a whole coarse step
        worst_time = 0;
        code_low = 255;
        code_high = 0;
        ok = 1'b1;
        for (int i = 0; i < 5; i++) begin
            ratio = 0.52 * (1.0 + 0.062 * i / 5.0);
            power_up(ratio);
            wait_lock(4000, cycles);
            ok &= lock;
            if (cycles > worst_time) worst_time = cycles;
            if (int'(dut.code) < code_low) code_low = int'(dut.code);
            if (int'(dut.code) > code_high) code_high = int'(dut.code);
        end
        check(ok && code_low >= 72 && code_high <= 183 && worst_time < 2500, "cold_start_across_band",
              $sformatf("five starts, codes %0d..%0d, slowest lock %0d cycles", code_low, code_high,
                        worst_time));

        // a target below the slowest band and one above the fastest
        power_up(1.40);
        wait_state(FAILED, 4000, cycles);
        tick(200);
        reg_read(STATUS, status);
        check(state() == FAILED && status[2] && !lock && !status[0] && !ota_en && park, "cal_error_fast",
              $sformatf("state %0d status %02h after %0d cycles, lock %0d", state(), status, cycles, lock));
        power_up(0.25);
        wait_state(FAILED, 4000, cycles);
        tick(200);
        reg_read(STATUS, status);
        check(state() == FAILED && status[2] && !lock && coarse() == 0, "cal_error_slow",
              $sformatf("state %0d status %02h coarse %0d after %0d cycles", state(), status, coarse(),
                        cycles));

        // override: codes, level and wait from the registers, no search
        power_up(0.52);
        reg_write(COARSE, 8'd4);
        reg_write(FINE, 8'd141);
        reg_write(LEVEL, 8'd4);
        reg_write(WAIT, 8'd2);
        reg_write(CTRL, 8'h05);
        wait_state(TRACK, 40, cycles);
        tick(1);
        ok = coarse() == 4 && f == 8'd141 && level == 4'd4 && ring_en && ota_en && !park;
        reg_read(WAIT, data);
        check(ok && data == 8'd2 && cycles + 6 <= 18, "override",
              $sformatf("tracking %0d cycles after reset: coarse %0d fine %0d level %0d wait %0d ota_en %0d",
                        cycles + 6, coarse(), f, level, data, ota_en));
        wait_lock(1000, cycles);
        check(lock && coarse() == 4, "override_locks", $sformatf("lock %0d after %0d cycles", lock, cycles));

        check(rule_fail == 0, "output_rules", $sformatf("%0d cycles broke an output rule", rule_fail));
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin : timeout
        #400000;
        $display("FAIL timeout");
        $display("RESULT checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end
endmodule
