`timescale 1ps / 1fs

// C dV/dt = i - V/R, exact over one step; V is VCTRL - VREF_LF, the filter at rest being 0
module qlk_loop_filter (
    input  logic tick,
    input  real  iin,
    input  logic park,
    output real  v
);
    import qlk_model_pkg::*;

    real r_lf, tau, tau_park, vdd, dt;
    real decay, decay_park;

    initial begin
        r_lf = value("lf_r_ohm", 0);
        tau = 1.0 / (6.283185307179586 * value("lf_pole_hz", 0));
        tau_park = value("lf_park_tau_s", 0);
        vdd = value("vdd", 0);
        dt = 1e-12 * value("t_step_ps", 0);
        decay = $exp(-dt / tau);
        decay_park = $exp(-dt / tau_park);
        v = 0.0;
    end

    always @(posedge tick) begin
        if (park)
            v <= v * decay_park;
        else
            v <= v * decay + iin * r_lf * (1.0 - decay);
        assert (v > -vdd / 2 && v < vdd / 2)
            else $fatal(1, "loop filter: VCTRL - VREF_LF = %g V is outside the rails", v);
    end
endmodule
