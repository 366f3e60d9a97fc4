`timescale 1ps / 1fs

// f = scale * f_t(T) * (1 + kscale * (g(V) - 1)) / (P128(coarse) + dP(coarse, fine)): the period
// is close to linear in the banks' capacitance, so the fine curve is kept in period and
// interpolated between the bands measured; g and the temperature ratio come from the target
// bands; scale and kscale move the whole ring and its VCTRL gain (both 1 in the loop).  A table may
// hold only what a run visits (the loop bench's preset codes): a band whose ring_f128 is 0, a fine
// code outside ring_codes, a VCTRL outside a ring_v that ends short of 0.3 V either side or, with
// one temperature, another temperature stops the run
module qlk_ring (
    input  logic        tick,
    input  logic [14:0] t,
    input  logic [7:0]  f,
    input  real         v,          // VCTRL - VREF_LF (the ring bench tunes from vdd/2, VREF_LF)
    input  real         temp,
    input  real         scale,
    input  real         kscale,
    input  logic        en,
    output real         phase,      // ring cycles
    output real         freq        // Hz, 0 while stopped
);
    import qlk_model_pkg::*;

    real dt;
    real p128[0:15];
    int  nbands, ncodes, nv, ntemps;
    int  band[0:7];
    real code[0:31];
    real dp[0:7][0:31];
    real vv[0:31];
    real g[0:7][0:31];
    real temps[0:15];
    real h[0:7][0:15];

    initial begin
        dt = 1e-12 * value("t_step_ps", 0);
        assert (count("ring_f128") == 16) else $fatal(1, "ring: ring_f128 needs 16 bands");
        for (int c = 0; c < 16; c++)
            p128[c] = value("ring_f128", c) > 0.0 ? 1.0 / value("ring_f128", c) : 0.0;
        nbands = count("ring_bands");
        ncodes = count("ring_codes");
        nv = count("ring_v");
        ntemps = count("ring_temps");
        assert (nbands >= 1 && nbands <= 8 && ncodes >= 2 && ncodes <= 32 && nv >= 2 && nv <= 32
                && ntemps >= 1 && ntemps <= 16)
            else $fatal(1, "ring: table sizes out of range");
        assert (count("ring_dp") == nbands * ncodes && count("ring_g") == nbands * nv
                && count("ring_h") == nbands * ntemps)
            else $fatal(1, "ring: ring_dp, ring_g or ring_h does not match the bands");
        for (int b = 0; b < nbands; b++) begin
            band[b] = int'(value("ring_bands", b));
            if (b > 0)
                assert (band[b] > band[b - 1]) else $fatal(1, "ring: bands not rising");
            for (int k = 0; k < ncodes; k++)
                dp[b][k] = value("ring_dp", b * ncodes + k);
            for (int k = 0; k < nv; k++)
                g[b][k] = value("ring_g", b * nv + k);
            for (int k = 0; k < ntemps; k++)
                h[b][k] = value("ring_h", b * ntemps + k);
        end
        for (int k = 0; k < ncodes; k++)
            code[k] = value("ring_codes", k);
        for (int k = 0; k < nv; k++)
            vv[k] = value("ring_v", k);
        for (int k = 0; k < ntemps; k++)
            temps[k] = value("ring_temps", k);
        phase = 0.0;
        freq = 0.0;
    end

    function automatic int coarse_of(input logic [14:0] lines);
        int c = 0;
        for (int i = 0; i < 15; i++)
            c += lines[i];
        return c;
    endfunction

    function automatic real fine_dp(input int b, input real x);
        assert (x >= code[0] && x <= code[ncodes - 1])
            else $fatal(1, "ring: fine code %0g outside the table's codes %0g to %0g", x, code[0], code[ncodes - 1]);
        if (x <= code[0]) return dp[b][0];
        for (int k = 1; k < ncodes; k++)
            if (x <= code[k])
                return dp[b][k - 1] + (dp[b][k] - dp[b][k - 1]) * (x - code[k - 1]) / (code[k] - code[k - 1]);
        return dp[b][ncodes - 1];
    endfunction

    function automatic real tune(input int b, input real x);
        if (vv[0] > -0.3 || vv[nv - 1] < 0.3)
            assert (x >= vv[0] && x <= vv[nv - 1])
                else $fatal(1, "ring: VCTRL %0g V from VREF_LF outside the table's %0g to %0g", x, vv[0], vv[nv - 1]);
        if (x <= vv[0]) return g[b][0];
        for (int k = 1; k < nv; k++)
            if (x <= vv[k])
                return g[b][k - 1] + (g[b][k] - g[b][k - 1]) * (x - vv[k - 1]) / (vv[k] - vv[k - 1]);
        return g[b][nv - 1];
    endfunction

    function automatic real drift(input int b, input real x);
        assert (ntemps > 1 || x == temps[0])
            else $fatal(1, "ring: temperature %0g C, the table holds %0g C alone", x, temps[0]);
        if (ntemps == 1 || x <= temps[0]) return h[b][0];
        for (int k = 1; k < ntemps; k++)
            if (x <= temps[k])
                return h[b][k - 1] + (h[b][k] - h[b][k - 1]) * (x - temps[k - 1]) / (temps[k] - temps[k - 1]);
        return h[b][ntemps - 1];
    endfunction

    // the measured bands on either side of c, and c's weight between them
    int  lo, hi;
    real w;
    function automatic void bracket(input int c);
        lo = 0;
        hi = 0;
        for (int b = 0; b < nbands; b++) begin
            if (band[b] <= c) lo = b;
            if (band[nbands - 1 - b] >= c) hi = nbands - 1 - b;
        end
        if (band[lo] > c) lo = hi;
        if (band[hi] < c) hi = lo;
        w = (band[hi] == band[lo]) ? 0.0 : real'(c - band[lo]) / real'(band[hi] - band[lo]);
    endfunction

    int  c;
    real period, fr;
    always @(posedge tick) begin
        c = coarse_of(t);
        assert (t == 15'((1 << c) - 1)) else $fatal(1, "ring: coarse lines %b are not a thermometer code", t);
        if (en) begin
            assert (p128[c] > 0.0) else $fatal(1, "ring: band %0d is not in the table", c);
            bracket(c);
            period = p128[c] + (1.0 - w) * fine_dp(lo, real'(f)) + w * fine_dp(hi, real'(f));
            fr = scale * (1.0 + kscale * ((1.0 - w) * tune(lo, v) + w * tune(hi, v) - 1.0))
                * ((1.0 - w) * drift(lo, temp) + w * drift(hi, temp)) / period;
            assert (fr > 0.0) else $fatal(1, "ring: frequency %g Hz at coarse %0d fine %0d", fr, c, f);
            freq <= fr;
            phase <= phase + fr * dt;
        end else
            freq <= 0.0;
    end
endmodule
