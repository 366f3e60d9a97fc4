// the loop bench's wrapper with the quiet run's preset (level 8, the longest wait): the comparator
// gives the sign of bit k of SIGNS in the k-th 16-cycle slot after the release; prints the first
// reference cycle after the release whose fine code is not FINE, or "held" after CYCLES cycles
`timescale 1ns / 1ps

module cosim_quiet_tb;
    parameter int FINE = 156;
    parameter int SIGNS = 0;
    parameter int CYCLES = 60;
    parameter int RELEASE_PS = 3670;
    logic        clk = 1'b0, rst_n = 1'b0, up = 1'b0;
    logic [14:0] t;
    logic [7:0]  f;
    logic [3:0]  level;
    logic        ota_en, park, gsel, ring_en, div_en, lock, lol;
    int          k = -1;

    quadlock_cosim #(.COARSE(5), .FINE(FINE), .LEVEL(8), .WAIT(15), .N32(1), .BIAS_CYCLES(8),
                     .RELEASE_PS(RELEASE_PS)) dut (
        .clk(clk), .clk_late(1'b0), .rst_n(rst_n), .cmp_up(up), .div_i(1'b0), .div_q(1'b0),
        .t(t), .f(f), .ota_en(ota_en), .park(park), .gsel(gsel), .ring_en(ring_en),
        .div_en(div_en), .lock(lock), .lol(lol), .level(level));

    always #2 clk = ~clk;

    // the fine code read mid-cycle, as the bench reads its record
    always @(negedge clk) if (k >= 0) begin
        if (f != FINE || level != 4'd8) begin
            $display("moved at %0d: f = %0d level = %0d", k, f, level);
            $finish;
        end
        if (k == CYCLES) begin
            $display("held");
            $finish;
        end
    end

    always @(posedge clk) begin
        if (ring_en) k += 1;
        up <= (SIGNS >> ((k + 1) / 16)) & 1;
    end

    initial begin
        #5 rst_n = 1'b1;
        #2000 $display("no release");
        $finish;
    end
endmodule
