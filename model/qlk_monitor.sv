`timescale 1ps / 1fs

// one record a reference cycle, taken on REF_CK rising, into +record=<file>:
// cycle time_ns dev_ps err_ps vctrl_mv coarse fine level lock lol up running freq_hz
// err_ps: the divider's edge after the reference's, so positive when the divider lags
module qlk_monitor (
    input  logic        clk,
    input  int          cycle,
    input  real         ref_phase,
    input  real         dev_ps,
    input  real         div_phase,
    input  logic        div_running,
    input  real         v,
    input  logic [14:0] t,
    input  logic [7:0]  f,
    input  logic [3:0]  level,
    input  logic        lock,
    input  logic        lol,
    input  logic        up,
    input  real         freq
);
    import qlk_model_pkg::*;

    int  fd, coarse;
    real t_ref_ps, err;
    string path;

    initial begin
        t_ref_ps = value("t_ref_ps", 0);
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "monitor: no +record=<file>");
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "monitor: cannot write %s", path);
    end

    always @(posedge clk) begin
        if (cycle >= 0) begin
            coarse = 0;
            for (int i = 0; i < 15; i++)
                coarse += t[i];
            err = div_running ? wrap(ref_phase - div_phase) * t_ref_ps : 0.0;
            $fdisplay(fd, "%0d %.4f %.4f %.4f %.4f %0d %0d %0d %0d %0d %0d %0d %.6e", cycle,
                      $realtime / 1000.0, dev_ps, err, 1000.0 * v, coarse, f, level, lock, lol,
                      up, div_running, freq);
        end
    end

    final $fclose(fd);
endmodule
