// the loop bench's wrapper on its own: the codes, level and channel in place at the release, and
// the clock edges from the reset's end to it, with BIAS_CYCLES set by -P
`timescale 1ns / 1ps

module cosim_override_tb;
    parameter int BIAS = 7;
    logic        clk = 1'b0, rst_n = 1'b0;
    logic [14:0] t;
    logic [7:0]  f;
    logic [3:0]  level;
    logic        ota_en, park, gsel, ring_en, div_en, lock, lol;
    int          edges = 0;

    quadlock_cosim #(.COARSE(5), .FINE(150), .LEVEL(4), .WAIT(2), .N32(0), .BIAS_CYCLES(BIAS),
                     .RELEASE_PS(700)) dut (
        .clk(clk), .clk_late(1'b0), .rst_n(rst_n), .cmp_up(1'b0), .div_i(1'b0), .div_q(1'b0),
        .t(t), .f(f), .ota_en(ota_en), .park(park), .gsel(gsel), .ring_en(ring_en),
        .div_en(div_en), .lock(lock), .lol(lol), .level(level));

    always #2 clk = ~clk;
    always @(posedge clk) if (rst_n) edges += 1;

    initial begin
        #5 rst_n = 1'b1;
        #200 $display("no release");
        $finish;
    end

    always @(posedge ring_en) begin
        $display("edges = %0d t = %0d f = %0d level = %0d gsel = %0d", edges, t, f, level, gsel);
        $finish;
    end
endmodule
