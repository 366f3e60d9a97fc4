// the loop bench's wrapper on its own: the codes, level, wait and channel in place at the release,
// the clock edges from the reset's end to it and the edges of the first and last register writes,
// with BIAS and EARLY set by -P
`timescale 1ns / 1ps

module cosim_override_tb;
    parameter int BIAS = 7;
    parameter int EARLY = 0;
    logic        clk = 1'b0, rst_n = 1'b0;
    logic [14:0] t;
    logic [7:0]  f;
    logic [3:0]  level;
    logic        ota_en, park, gsel, ring_en, div_en, lock, lol;
    int          edges = 0, first_write = 0, last_write = 0, first_addr = -1;

    quadlock_cosim #(.COARSE(5), .FINE(150), .LEVEL(4), .WAIT(2), .N32(0), .BIAS_CYCLES(BIAS),
                     .RELEASE_PS(700), .EARLY(EARLY)) dut (
        .clk(clk), .clk_late(1'b0), .rst_n(rst_n), .cmp_up(1'b0), .div_i(1'b0), .div_q(1'b0),
        .t(t), .f(f), .ota_en(ota_en), .park(park), .gsel(gsel), .ring_en(ring_en),
        .div_en(div_en), .lock(lock), .lol(lol), .level(level));

    always #2 clk = ~clk;

    // the port as the registers take it at this edge
    always @(posedge clk) if (rst_n) begin
        edges += 1;
        if (dut.u_ctrl.reg_we) begin
            if (first_write == 0) begin
                first_write = edges;
                first_addr = dut.u_ctrl.reg_addr;
            end
            last_write = edges;
        end
    end

    initial begin
        #5 rst_n = 1'b1;
        #200 $display("no release");
        $finish;
    end

    always @(posedge ring_en) begin
        $display("edges = %0d t = %0d f = %0d level = %0d gsel = %0d wait = %0d writes = %0d %0d addr = %0d",
                 edges, t, f, level, gsel, dut.u_ctrl.wait_cycles, first_write, last_write, first_addr);
        $finish;
    end
endmodule
