`timescale 1ps / 1fs

// the detector's output (outp - outn) through the input RC against the threshold referred to the
// detector's balance, decided on REF_CK_LATE rising and held until the next decision
module qlk_comparator (
    input  logic tick,
    input  real  v,           // outp - outn
    input  logic clk_late,
    output logic up           // outp above outn: the divider lags
);
    import qlk_model_pkg::*;

    real offset, decay;
    real vf;
    logic last_clk;

    initial begin
        offset = value("cmp_offset_v", 0);
        decay = $exp(-1e-12 * value("t_step_ps", 0) / value("cmp_tau_s", 0));
        vf = 0.0;
        up = 1'b0;
        last_clk = 1'b0;
    end

    always @(posedge tick) begin
        vf = vf * decay + v * (1.0 - decay);
        if (clk_late && !last_clk)
            up <= (vf > offset);
        last_clk = clk_late;
    end
endmodule
