`timescale 1ps / 1fs

// edge deviation x(t): a step and tones; phase = base - x/T, base counting cycles at the
// offset frequency while enabled (a stopped reference holds both clocks low)
module qlk_reference (
    input  logic tick,
    input  logic enable,
    output real  phase,      // reference cycles
    output real  dev_ps,     // edge deviation, late positive
    output logic clk,        // REF_CK, high in the first half cycle
    output logic clk_late    // REF_CK_LATE, 45 deg later
);
    import qlk_model_pkg::*;

    real t_ref_ps, t_step_ps;
    real step_cycle, step_ps;
    real offset_ppm;
    int  tones;
    real tone_start[0:63], tone_stop[0:63], tone_hz[0:63], tone_ps[0:63];

    initial begin
        t_ref_ps = value("t_ref_ps", 0);
        t_step_ps = value("t_step_ps", 0);
        step_cycle = value("ref_step", 0);
        step_ps = value("ref_step", 1);
        offset_ppm = value("ref_offset_ppm", 0);
        tones = count("ref_tones") / 4;
        assert (tones <= 64) else $fatal(1, "reference: more than 64 tones");
        for (int k = 0; k < tones; k++) begin
            tone_start[k] = value("ref_tones", 4 * k);
            tone_stop[k] = value("ref_tones", 4 * k + 1);
            tone_hz[k] = value("ref_tones", 4 * k + 2);
            tone_ps[k] = value("ref_tones", 4 * k + 3);
        end
        phase = 0.0;
        dev_ps = 0.0;
        clk = 1'b0;
        clk_late = 1'b0;
    end

    real base = 0.0;
    real t, cyc, x, ph;
    always @(posedge tick) begin
        t = $realtime;
        cyc = t / t_ref_ps;
        if (enable)
            base += t_step_ps / t_ref_ps * (1.0 + 1e-6 * offset_ppm);
        x = (cyc >= step_cycle) ? step_ps : 0.0;
        for (int k = 0; k < tones; k++)
            if (cyc >= tone_start[k] && cyc < tone_stop[k])
                x += tone_ps[k] * $sin(6.283185307179586 * tone_hz[k] * 1e-12 * (t - tone_start[k] * t_ref_ps));
        ph = base - x / t_ref_ps;
        phase <= ph;
        dev_ps <= x;
        clk <= enable && (ph - $floor(ph)) < 0.5;
        clk_late <= enable && (ph - 0.125 - $floor(ph - 0.125)) < 0.5;
    end
endmodule
