// the model's blocks around quadlock_ctrl for the tb_model_* benches, included after tb_check.svh;
// the bench drives the registers, the reference, the die temperature and the ring's scales
    import qlk_model_pkg::*;

    localparam real T_STEP_PS = 62.5;
    localparam real LOCK_PS = 25.0;

    logic tick = 1'b0;
    always #(T_STEP_PS / 2.0) tick = ~tick;

    real  ref_phase, dev_ps, vpd, iota, vctrl, ring_phase, ring_freq, div_phase;
    real  temp, scale = 1.0, kscale = 1.0, ota_offset = 0.0;
    logic reference_on = 1'b1;
    logic clk, clk_late, div_running, div_i, div_q, cmp_up;
    logic rst_n, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0, reg_rdata;
    logic [14:0] t;
    logic [7:0] f;
    logic ota_en, park, gsel, ring_en, div_en, lock, lol;
    logic [3:0] level;

    qlk_reference reference (.tick, .enable(reference_on), .phase(ref_phase), .dev_ps, .clk, .clk_late);
    qlk_qspd qspd (.tick, .ref_phase, .div_phase, .div_running, .vpd);
    qlk_ota ota (.tick, .vid(vpd), .en(ota_en), .gsel, .vos(ota_offset), .iout(iota));
    qlk_loop_filter loop_filter (.tick, .iin(iota), .park, .v(vctrl));
    qlk_ring ring (.tick, .t, .f, .v(vctrl), .temp, .scale, .kscale, .en(ring_en), .phase(ring_phase),
                   .freq(ring_freq));
    qlk_divider divider (.tick, .ring_phase, .ring_freq, .ref_phase, .en(div_en), .gsel, .phase(div_phase),
                         .running(div_running), .div_i, .div_q);
    qlk_comparator comparator (.tick, .v(vpd), .clk_late, .up(cmp_up));

    quadlock_ctrl dut (
        .clk, .clk_late, .rst_n, .cmp_up, .div_i, .div_q, .reg_we, .reg_addr, .reg_wdata,
        .reg_rdata, .t, .f, .ota_en, .park, .gsel, .ring_en, .div_en, .lock, .lol, .level);

    real t_ref_ps, temp0, f_lsb;
    initial begin
        t_ref_ps = value("t_ref_ps", 0);
        temp0 = value("temp_c", 0);
        temp = temp0;
        rst_n = 1'b0;
        assert (value("t_step_ps", 0) == T_STEP_PS)
            else $fatal(1, "bench: the parameter file's t_step_ps is not %g", T_STEP_PS);
    end

    // phase error at each REF_CK edge, divider edge after the reference's
    real err_ps = 0.0;
    int  cycle = 0;
    always @(posedge clk) begin
        cycle++;
        err_ps = div_running ? wrap(ref_phase - div_phase) * t_ref_ps : 1e9;
    end

    function automatic int coarse_code();
        int c = 0;
        for (int i = 0; i < 15; i++) c += t[i];
        return c;
    endfunction

    task automatic cycles(input int n);
        repeat (n * 64) @(posedge tick);
    endtask

    task automatic reset_logic();
        @(negedge clk);
        rst_n = 1'b0;
        cycles(4);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic write(input logic [3:0] addr, input logic [7:0] data);
        @(negedge clk);
        reg_we = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(negedge clk);
        reg_we = 1'b0;
        reg_addr = 4'd0;
    endtask

    task automatic read(input logic [3:0] addr, output logic [7:0] data);
        @(negedge clk);
        reg_addr = addr;
        #1;
        data = reg_rdata;
        reg_addr = 4'd0;
    endtask

    // lock flag high and |error| within LOCK_PS for `hold` cycles running, within `limit`
    // cycles; taken: cycles from the call to the start of that run (limit + 1 when never)
    task automatic settle(input int limit, input int hold, output int taken);
        int good = 0;
        int k = 0;
        taken = limit + 1;
        while (k < limit + hold) begin
            @(posedge clk);
            #1;
            k++;
            if (lock && err_ps <= LOCK_PS && err_ps >= -LOCK_PS) good++;
            else good = 0;
            if (good == hold) begin
                taken = k - hold + 1;
                break;
            end
            if (good == 0 && k > limit) break;
        end
    endtask

    // after lock: no step-level increase (a lower level number) within `n` cycles, and the fine
    // code within one LSB peak to peak over the last `window` of them
    task automatic hold_checks(input int n, input int window, input string tag);
        int ups, last, fmin, fmax;
        ups = 0;
        last = int'(level);
        fmin = 255;
        fmax = 0;
        for (int k = 0; k < n; k++) begin
            @(posedge clk);
            #1;
            if (int'(level) < last) ups++;
            last = int'(level);
            if (k >= n - window) begin
                if (int'(f) < fmin) fmin = int'(f);
                if (int'(f) > fmax) fmax = int'(f);
            end
        end
        check(ups == 0, {tag, "_no_upshift"}, $sformatf("%0d step increases in %0d cycles after lock", ups, n));
        check(fmax - fmin <= 1, {tag, "_fine_pp"},
              $sformatf("fine %0d..%0d over %0d cycles", fmin, fmax, window));
    endtask

    // DR-24: the ring scaled so that the band search ends on band 5 with the ring `residual`
    // (a fraction) fast of the 8.0 GHz target at fine 128, then a cold start
    task automatic cold_residual(input real residual, input int limit, input string tag);
        int taken;
        scale = 8.0e9 * (1.0 + residual) / value("ring_f128", 5);
        reset_logic();
        settle(limit, 200, taken);
        check(taken <= limit && int'(f) >= 16 && int'(f) <= 240, tag,
              $sformatf("residual %.1f %%: locked for good after %0d cycles, coarse %0d fine %0d",
                        100.0 * residual, taken, coarse_code(), f));
    endtask

    // DR-9: locked, the ring moved by `factor` beyond the fine span; the clamp steps coarse
    // and the loop locks again with the fine code inside 16..240
    task automatic clamp_case(input real factor, input int limit, input string tag);
        int taken, coarse_before;
        coarse_before = coarse_code();
        scale = scale * factor;
        settle(limit, 200, taken);
        check(taken <= limit && coarse_code() != coarse_before && int'(f) >= 16 && int'(f) <= 240, tag,
              $sformatf("ring x%.2f: coarse %0d -> %0d, fine %0d, locked for good after %0d cycles",
                        factor, coarse_before, coarse_code(), f, taken));
    endtask

    // DR-25: locked, standby, the die moved to temp_to, wake: locked for good within `limit`
    task automatic relock_case(input real temp_to, input int limit, input string tag);
        int taken;
        write(4'h0, 8'h03);
        cycles(20);
        temp = temp_to;
        cycles(80);
        write(4'h0, 8'h01);
        settle(10 * limit, 200, taken);
        check(taken <= limit, tag, $sformatf("to %g C: locked for good %0d cycles after wake (limit %0d)",
                                             temp_to, taken, limit));
    endtask

    // DR-46: locked with the OTA's offset at `offset` (V), standby, the die moved to temp_to, wake:
    // locked for good within `limit`; resumed: the held step level kept through the wake, else
    // restarted at 1 LSB
    task automatic wake_case(input real offset, input real temp_to, input int limit, input bit resumed,
                             input string tag);
        int taken, held, lowest;
        ota_offset = offset;
        temp = temp0;
        reset_logic();
        settle(2500, 200, taken);
        held = int'(level);
        write(4'h0, {6'd0, 1'b1, gsel});
        cycles(20);
        temp = temp_to;
        cycles(80);
        write(4'h0, {7'd0, gsel});
        lowest = held;
        fork
            settle(10 * limit, 200, taken);
            repeat (limit) begin
                @(posedge clk);
                if (int'(level) < lowest) lowest = int'(level);
            end
        join
        check(taken <= limit && (resumed ? lowest == held : lowest == 0), tag,
              $sformatf("offset %.1f mV, to %g C: locked for good %0d cycles after wake (limit %0d), lowest level %0d (held %0d)",
                        1e3 * offset, temp_to, taken, limit, lowest, held));
        ota_offset = 0.0;
    endtask

    // DR-9: channel written while locked; the loop locks on the new channel with the fine code
    // inside 16..240
    task automatic channel_case(input logic n32, input int limit, input string tag);
        int taken;
        write(4'h0, {7'd0, n32});
        settle(limit, 200, taken);
        check(taken <= limit && gsel == n32 && int'(f) >= 16 && int'(f) <= 240, tag,
              $sformatf("N = %0d: locked for good after %0d cycles, coarse %0d fine %0d",
                        n32 ? 32 : 28, taken, coarse_code(), f));
    endtask
