`timescale 1ps / 1fs

// the real-number loop around the logic: every analog block steps on one tick of t_step_ps
module qlk_model #(
    parameter real T_STEP_PS = 62.5,   // a 64th of the reference period
    parameter int  BIAS_CYCLES = 0     // 0: the logic's own bias settle
);
    import qlk_model_pkg::*;

    logic tick = 1'b0;

    initial
        assert (value("t_step_ps", 0) == T_STEP_PS)
            else $fatal(1, "model: the parameter file's t_step_ps is not %g", T_STEP_PS);

    always #(T_STEP_PS / 2.0) tick = ~tick;

    real ref_phase, dev_ps, vpd, iota, vctrl, ring_phase, ring_freq, div_phase, temp;
    logic clk, clk_late, div_running, div_i, div_q, cmp_up;
    logic rst_n, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [14:0] t;
    logic [7:0] f;
    logic ota_en, park, gsel, ring_en, div_en, lock, lol;
    logic [3:0] level;
    int cycle;

    logic reference_on = 1'b1;
    real  unity = 1.0;
    real  ota_offset;

    initial ota_offset = value("ota_offset_v", 0);

    qlk_reference reference (.tick, .enable(reference_on), .phase(ref_phase), .dev_ps, .clk, .clk_late);

    qlk_qspd qspd (.tick, .ref_phase, .div_phase, .div_running, .vpd);

    qlk_ota ota (.tick, .vid(vpd), .en(ota_en), .gsel, .vos(ota_offset), .iout(iota));

    qlk_loop_filter loop_filter (.tick, .iin(iota), .park, .v(vctrl));

    qlk_ring ring (.tick, .t, .f, .v(vctrl), .temp, .scale(unity), .kscale(unity), .en(ring_en), .phase(ring_phase), .freq(ring_freq));

    qlk_divider divider (.tick, .ring_phase, .ring_freq, .ref_phase, .en(div_en), .gsel, .phase(div_phase),
                         .running(div_running), .div_i, .div_q);

    qlk_comparator comparator (.tick, .v(vpd), .clk_late, .up(cmp_up));

    if (BIAS_CYCLES > 0) begin : settle_set
        quadlock_ctrl #(.BIAS_CYCLES(BIAS_CYCLES)) logic_top (
            .clk, .clk_late, .rst_n, .cmp_up, .div_i, .div_q, .reg_we, .reg_addr, .reg_wdata,
            .reg_rdata, .t, .f, .ota_en, .park, .gsel, .ring_en, .div_en, .lock, .lol, .level);
    end else begin : settle_own
        quadlock_ctrl logic_top (
            .clk, .clk_late, .rst_n, .cmp_up, .div_i, .div_q, .reg_we, .reg_addr, .reg_wdata,
            .reg_rdata, .t, .f, .ota_en, .park, .gsel, .ring_en, .div_en, .lock, .lol, .level);
    end

    qlk_host host (.clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .temp, .cycle);

    qlk_monitor monitor (.clk, .cycle, .ref_phase, .dev_ps, .div_phase, .div_running, .v(vctrl),
                         .t, .f, .level, .lock, .lol, .up(cmp_up), .freq(ring_freq));

    // no unknown leaves the logic once reset is released
    always @(negedge clk)
        if (rst_n)
            assert ((^{t, f, ota_en, park, gsel, ring_en, div_en, lock, lol, level, reg_rdata}) !== 1'bx)
                else $fatal(1, "model: unknown on the logic's outputs at cycle %0d: t %b f %b level %b flags %b",
                            cycle, t, f, level, {ota_en, park, gsel, ring_en, div_en, lock, lol});
endmodule
