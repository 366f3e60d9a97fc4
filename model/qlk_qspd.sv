`timescale 1ps / 1fs

// sampled at each quarter of the reference cycle, where the four reference phases switch the
// paths; between samples the output holds. theta > 0: the divider lags.  A curve from -0.5 cycle
// on is periodic; one that starts later holds part of the cycle (runs that start in lock), and a
// phase outside it stops the run
module qlk_qspd (
    input  logic tick,
    input  real  ref_phase,
    input  real  div_phase,
    input  logic div_running,
    output real  vpd          // outp - outn, volts
);
    import qlk_model_pkg::*;

    int  points;
    real theta_table[0:63], vpd_table[0:63];
    real stopped;

    initial begin
        points = count("qspd_theta");
        assert (points >= 3 && points <= 64 && count("qspd_vpd") == points)
            else $fatal(1, "qspd: curve needs 3 to 64 points in qspd_theta and qspd_vpd");
        for (int k = 0; k < points; k++) begin
            theta_table[k] = value("qspd_theta", k);
            vpd_table[k] = value("qspd_vpd", k);
            if (k > 0)
                assert (theta_table[k] > theta_table[k - 1]) else $fatal(1, "qspd: theta not rising");
        end
        // before the divider's first sample the paths see its held phases, not a balance
        stopped = value("qspd_vpd_stopped", 0);
        vpd = stopped;
    end

    // the measured curve over one reference cycle, periodic
    function automatic real curve(input real theta);
        real x;
        x = wrap(theta);
        if (theta_table[0] > -0.5)
            assert (x >= theta_table[0] && x <= theta_table[points - 1])
                else $fatal(1, "qspd: phase %0g cycle outside the curve's %0g to %0g", x, theta_table[0],
                            theta_table[points - 1]);
        if (x <= theta_table[0])
            return vpd_table[0] + (vpd_table[points - 1] - vpd_table[0])
                * (theta_table[0] - x) / (theta_table[0] + 1.0 - theta_table[points - 1]);
        for (int k = 1; k < points; k++)
            if (x <= theta_table[k])
                return vpd_table[k - 1] + (vpd_table[k] - vpd_table[k - 1])
                    * (x - theta_table[k - 1]) / (theta_table[k] - theta_table[k - 1]);
        return vpd_table[points - 1] + (vpd_table[0] - vpd_table[points - 1])
            * (x - theta_table[points - 1]) / (theta_table[0] + 1.0 - theta_table[points - 1]);
    endfunction

    real quarter = 0.0;
    always @(posedge tick) begin
        if ($floor(4.0 * ref_phase) != quarter) begin
            quarter = $floor(4.0 * ref_phase);
            if (div_running)
                vpd <= curve(ref_phase - div_phase);
        end
    end
endmodule
