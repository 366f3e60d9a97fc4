`timescale 1ps / 1fs

// transconductance from the measured DC transfer into the loop filter, both gains; the curve
// flattens at the output current limit.  A curve of zeros was not measured (a run at one N
// alone): the OTA stops if it is enabled at that gain.  vos is the input offset, added to the
// detector's output, so that with the detector at its balance VCTRL sits G*vos off VREF_LF
module qlk_ota (
    input  logic tick,
    input  real  vid,
    input  logic en,
    input  logic gsel,
    input  real  vos,          // input offset, volts
    output real  iout          // amperes into the filter
);
    import qlk_model_pkg::*;

    int  points;
    real vid_table[0:127], i32_table[0:127], i28_table[0:127];
    logic has_n28, has_n32;

    initial begin
        points = count("ota_vid");
        assert (points >= 3 && points <= 128 && count("ota_i_n32") == points && count("ota_i_n28") == points)
            else $fatal(1, "ota: ota_vid, ota_i_n32 and ota_i_n28 need 3 to 128 points each");
        for (int k = 0; k < points; k++) begin
            vid_table[k] = value("ota_vid", k);
            i32_table[k] = value("ota_i_n32", k);
            i28_table[k] = value("ota_i_n28", k);
        end
        has_n28 = 1'b0;
        has_n32 = 1'b0;
        for (int k = 0; k < points; k++) begin
            if (i28_table[k] != 0.0) has_n28 = 1'b1;
            if (i32_table[k] != 0.0) has_n32 = 1'b1;
        end
        iout = 0.0;
    end

    function automatic real current(input real v, input logic full);
        real w;
        if (v <= vid_table[0])
            return full ? i32_table[0] : i28_table[0];
        for (int k = 1; k < points; k++)
            if (v <= vid_table[k]) begin
                w = (v - vid_table[k - 1]) / (vid_table[k] - vid_table[k - 1]);
                return full ? i32_table[k - 1] + w * (i32_table[k] - i32_table[k - 1])
                            : i28_table[k - 1] + w * (i28_table[k] - i28_table[k - 1]);
            end
        return full ? i32_table[points - 1] : i28_table[points - 1];
    endfunction

    always @(posedge tick) begin
        assert (!en || gsel || has_n28) else $fatal(1, "ota: enabled at the N = 28 gain, which this table does not hold");
        assert (!en || !gsel || has_n32) else $fatal(1, "ota: enabled at the N = 32 gain, which this table does not hold");
        iout <= en ? current(vid + vos, gsel) : 0.0;
    end
endmodule
