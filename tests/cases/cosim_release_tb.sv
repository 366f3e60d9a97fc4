// the loop bench's wrapper on its own: where its release lands after the logic's edge, with
// DIV_Q held at +div_q=<0|1>
`timescale 1ns / 1ps

module cosim_release_tb;
    logic        clk = 1'b0, rst_n = 1'b0, div_q = 1'b0;
    logic [14:0] t;
    logic [7:0]  f;
    logic [3:0]  level;
    logic        ota_en, park, gsel, ring_en, div_en, lock, lol;
    int          q;
    realtime     last_edge;

    quadlock_cosim #(.BIAS_CYCLES(8), .RELEASE_PS(700)) dut (
        .clk(clk), .clk_late(1'b0), .rst_n(rst_n), .cmp_up(1'b0), .div_i(1'b0), .div_q(div_q),
        .t(t), .f(f), .ota_en(ota_en), .park(park), .gsel(gsel), .ring_en(ring_en),
        .div_en(div_en), .lock(lock), .lol(lol), .level(level));

    always #2 clk = ~clk;
    always @(posedge clk) last_edge = $realtime;

    initial begin
        if (!$value$plusargs("div_q=%d", q))
            $fatal(1, "no +div_q");
        div_q = 1'(q);
        #9 rst_n = 1'b1;
        #200 $fatal(1, "no release");
    end

    always @(posedge ring_en) begin
        $display("release_ps = %0d park = %0d", int'(1000.0 * ($realtime - last_edge)), park);
        $finish;
    end
endmodule
