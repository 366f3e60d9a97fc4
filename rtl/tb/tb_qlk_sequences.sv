`timescale 1ns / 1ps
`include "tb_plant.svh"

module tb_qlk_sequences;
    `include "tb_host.svh"
    `include "tb_check.svh"

    logic [7:0] data;
    int cycles, low, high, least, held_coarse, held_code, held_level, divider_edges, entry_level;
    bit dropped, ok, saw_search;

    // divider edges while the reference is stopped
    always @(posedge div_i) if (!plant.reference_on) divider_edges++;

    task automatic stop_reference();
        @(posedge clk);
        #0.2;
        divider_edges = 0;
        plant.reference_on = 1'b0;
    endtask

    task automatic wait_lol(input int limit);
        int steps = 0;
        while (!lol && steps < limit * 80) begin
            #0.05;
            steps++;
        end
    endtask

    // the lowest level while tracking, up to the lock
    task automatic watch_wake(input int limit, output int cycles, output int first_level,
                              output bit searched);
        cycles = 0;
        first_level = 15;
        searched = 1'b0;
        while (!lock && cycles < limit) begin
            tick(1);
            cycles++;
            if (state() == SEARCH) searched = 1'b1;
            if (state() == TRACK && int'(level) < first_level) first_level = int'(level);
        end
    endtask

    initial begin
        power_up(0.52);
        wait_lock(4000, cycles);
        check(lock, "first_lock", $sformatf("lock after %0d cycles", cycles));

        // reference stops while locked
        held_coarse = coarse();
        held_code = int'(dut.code);
        stop_reference();
        wait_lol(40);
        check(lol && !lock && divider_edges <= 8 && coarse() == held_coarse && int'(dut.code) == held_code,
              "reference_stop_locked",
              $sformatf("lol %0d lock %0d after %0d divider edges, coarse %0d -> %0d, code %0d -> %0d",
                        lol, lock, divider_edges, held_coarse, coarse(), held_code, dut.code));
        #400;
        plant.reference_on = 1'b1;
        wait_lock(2000, cycles);
        reg_read(STATUS, data);
        check(lock && data[1] && coarse() == held_coarse, "reference_back",
              $sformatf("relock after %0d cycles, lol still %0d, coarse %0d", cycles, data[1], coarse()));
        reg_write(STATUS, 8'h02);
        tick(1);
        check(!lol, "lol_write_clears", $sformatf("lol %0d after the write", lol));

        // standby keeps the codes and the level
        tick(300);
        held_coarse = coarse();
        held_code = int'(dut.code);
        held_level = int'(level);
        reg_write(CTRL, 8'h03);
        tick(3);
        check(state() == STANDBY && !ring_en && !div_en && !ota_en && park && !lock && coarse() == held_coarse
              && int'(dut.code) == held_code && int'(level) == held_level, "standby",
              $sformatf("state %0d ring_en %0d div_en %0d ota_en %0d park %0d, coarse %0d code %0d level %0d",
                        state(), ring_en, div_en, ota_en, park, coarse(), dut.code, level));

        // the reference stops in standby: nothing clocks, nothing is lost
        stop_reference();
        #2000;
        plant.reference_on = 1'b1;
        tick(4);
        check(state() == STANDBY && !lol && coarse() == held_coarse && int'(dut.code) == held_code
              && int'(level) == held_level, "reference_stop_standby",
              $sformatf("state %0d lol %0d coarse %0d code %0d level %0d after 500 cycles without reference",
                        state(), lol, coarse(), dut.code, level));

        // wake without drift resumes the level
        reg_write(CTRL, 8'h01);
        watch_wake(1000, cycles, entry_level, saw_search);
        check(lock && !saw_search && entry_level == held_level && cycles < 250, "wake_resumes",
              $sformatf("lock %0d cycles after wake (%.2f us), lowest level %0d (held %0d), search %0d",
                        cycles, cycles * 0.004, entry_level, held_level, saw_search));

        // the reference stops right after a wake: the watchdog runs on the restarted divider
        tick(100);
        reg_write(CTRL, 8'h03);
        tick(20);
        reg_write(CTRL, 8'h01);
        tick(6);
        stop_reference();
        wait_lol(40);
        check(lol && !lock && divider_edges <= 8, "reference_stop_after_wake",
              $sformatf("lol %0d after %0d divider edges", lol, divider_edges));
        plant.reference_on = 1'b1;
        wait_lock(2000, cycles);
        reg_write(STATUS, 8'h02);
        check(lock, "relock_after_wake", $sformatf("lock after %0d cycles", cycles));

        // a drift of one count restarts at 1 LSB too
        tick(100);
        reg_write(CTRL, 8'h03);
        tick(20);
        plant.drift = -0.004;
        reg_write(CTRL, 8'h01);
        watch_wake(3000, cycles, entry_level, saw_search);
        check(lock && entry_level == 0 && !saw_search, "wake_small_drift",
              $sformatf("lock %0d cycles after wake (%.2f us), lowest level %0d", cycles, cycles * 0.004,
                        entry_level));
        plant.drift = 0.0;
        wait_lock(3000, cycles);

        // wake after a drift past the analog range starts the ladder again
        tick(100);
        reg_write(CTRL, 8'h03);
        tick(20);
        plant.drift = 0.015;
        held_code = int'(dut.code);
        reg_write(CTRL, 8'h01);
        watch_wake(3000, cycles, entry_level, saw_search);
        check(lock && entry_level == 0 && !saw_search && int'(dut.code) > held_code + 10, "wake_after_drift",
              $sformatf("lock %0d cycles after wake (%.2f us), lowest level %0d, code %0d -> %0d",
                        cycles, cycles * 0.004, entry_level, held_code, dut.code));

        // a drift far past the analog range restarts at 1 LSB; a code that locks off centre moves
        // the band at the lock, and the loop locks again
        tick(100);
        reg_write(CTRL, 8'h03);
        tick(20);
        plant.drift = plant.drift + 0.04;
        held_code = int'(dut.code);
        held_coarse = coarse();
        reg_write(CTRL, 8'h01);
        watch_wake(4000, cycles, entry_level, saw_search);
        ok = lock && entry_level == 0;
        if (int'(dut.code) < 72 || int'(dut.code) > 183) begin
            tick(3);
            watch_wake(4000, low, least, dropped);
            saw_search |= dropped;
            cycles += low + 3;
        end
        check(ok && lock && saw_search && coarse() != held_coarse && int'(dut.code) >= 72 && int'(dut.code) <= 183,
              "wake_beyond_range",
              $sformatf("lock %0d cycles after wake (%.2f us), search %0d, coarse %0d -> %0d, code %0d -> %0d",
                        cycles, cycles * 0.004, saw_search, held_coarse, coarse(), held_code, dut.code));
        plant.drift = 0.0;
        wait_lock(4000, cycles);

        // a channel written in standby: the wake searches first
        tick(100);
        reg_write(CTRL, 8'h03);
        tick(20);
        reg_write(CTRL, 8'h02);
        tick(20);
        held_coarse = coarse();
        reg_write(CTRL, 8'h00);
        tick(3);
        watch_wake(4000, cycles, entry_level, saw_search);
        check(lock && saw_search && !gsel && coarse() != held_coarse && int'(dut.code) >= 72
              && int'(dut.code) <= 183, "channel_in_standby",
              $sformatf("lock %0d cycles after wake, search %0d, gsel %0d, coarse %0d -> %0d, code %0d",
                        cycles, saw_search, gsel, held_coarse, coarse(), dut.code));

        // standby entered mid-search: the wake searches again
        reg_write(CTRL, 8'h09);
        wait_state(SEARCH, 100, cycles);
        tick(150);
        ok = state() == SEARCH;
        reg_write(CTRL, 8'h03);
        tick(3);
        ok &= state() == STANDBY && !ring_en;
        tick(50);
        reg_write(CTRL, 8'h01);
        watch_wake(4000, cycles, entry_level, saw_search);
        check(ok && lock && saw_search && gsel && int'(dut.code) >= 72 && int'(dut.code) <= 183,
              "standby_mid_search",
              $sformatf("lock %0d cycles after wake, search %0d, coarse %0d, code %0d", cycles, saw_search,
                        coarse(), dut.code));

        // a channel written while locked searches at once
        tick(100);
        held_coarse = coarse();
        reg_write(CTRL, 8'h00);
        tick(3);
        watch_wake(4000, cycles, entry_level, saw_search);
        check(lock && saw_search && coarse() != held_coarse, "channel_while_locked",
              $sformatf("lock %0d cycles after the write, coarse %0d -> %0d", cycles, held_coarse, coarse()));

        // a drift that runs the fine code into its clamp moves coarse a band toward it
        tick(100);
        reg_write(STATUS, 8'h02);
        held_coarse = coarse();
        cycles = 0;
        while (coarse() == held_coarse && cycles < 20000) begin
            tick(1);
            cycles++;
            plant.drift = plant.drift + 0.0006 / 8.0;
        end
        ok = coarse() == held_coarse + 1;
        wait_lock(4000, cycles);
        hold(500, low, high, least, dropped);
        reg_read(STATUS, data);
        check(ok && lock && !dropped && int'(dut.code) >= 16 && int'(dut.code) <= 240 && data[1],
              "clamp_steps_coarse",
              $sformatf("coarse %0d -> %0d, lock %0d, code %0d, lol %0d", held_coarse, coarse(), lock,
                        dut.code, data[1]));

        // DR-46: the OTA's offset at 3 sigma (VCTRL 0.38 % of the ring off its park level) is not
        // drift, at either sign: locked from a restart with the offset, the wake resumes the level
        for (int sign = 1; sign >= -1; sign -= 2) begin
            plant.drift = 0.0;
            plant.offset = sign * 0.0038 / plant.GAIN;
            reg_write(CTRL, 8'h09);
            wait_state(SEARCH, 1000, cycles);
            wait_lock(4000, cycles);
            tick(300);
            held_level = int'(level);
            reg_write(CTRL, 8'h03);
            tick(20);
            reg_write(CTRL, 8'h01);
            watch_wake(1000, cycles, entry_level, saw_search);
            check(lock && !saw_search && entry_level == held_level && cycles < 100,
                  sign > 0 ? "wake_ota_offset_pos" : "wake_ota_offset_neg",
                  $sformatf("offset %.4f cycle: lock %0d cycles after wake, lowest level %0d (held %0d), search %0d",
                            plant.offset, cycles, entry_level, held_level, saw_search));
        end

        // a drift well inside the held level's reach (0.1 LSB) resumes too
        tick(100);
        held_level = int'(level);
        reg_write(CTRL, 8'h03);
        tick(20);
        plant.drift = 0.1 * plant.FINE_LSB * plant.ratio;
        reg_write(CTRL, 8'h01);
        watch_wake(1000, cycles, entry_level, saw_search);
        check(lock && !saw_search && entry_level == held_level && cycles < 100, "wake_drift_within_reach",
              $sformatf("lock %0d cycles after wake, lowest level %0d (held %0d), search %0d", cycles,
                        entry_level, held_level, saw_search));
        plant.drift = 0.0;
        plant.offset = 0.0;

        check(rule_fail == 0, "output_rules", $sformatf("%0d cycles broke an output rule", rule_fail));
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin : timeout
        #1000000;
        $display("FAIL timeout");
        $display("RESULT checks=%0d failures=%0d", checks + 1, failures + 1);
        $finish;
    end
endmodule
