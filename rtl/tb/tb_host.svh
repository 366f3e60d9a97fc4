// register port, clocks and the stand-in plant around quadlock_ctrl; included inside a bench
    logic        clk, clk_late, cmp_up, div_i, div_q;
    logic        rst_n = 1'b1;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic [7:0]  reg_rdata;
    logic [14:0] t;
    logic [7:0]  f;
    logic        ota_en, park, gsel, ring_en, div_en, lock, lol;
    logic [3:0]  level;

    // the stand-in plant has no bias filter to wait for
    quadlock_ctrl #(.BIAS_CYCLES(16)) dut (.*);
    qlk_plant plant (.*);

    localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, COARSE = 4'h2, FINE = 4'h3, LEVEL = 4'h4,
                           WAIT = 4'h5, FRAC = 4'h6, COUNT = 4'h7;
    localparam int BIAS = 0, SEARCH = 1, TRACK = 2, STANDBY = 3, WAKE = 4, FAILED = 5;

    task automatic tick(input int n);
        repeat (n) begin
            @(posedge clk);
            #0.2;
        end
    endtask

    task automatic reg_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
        reg_addr = address;
        #0.01;
        data = reg_rdata;
    endtask

    function automatic int state();
        return int'(dut.u_seq.state);
    endfunction

    function automatic int coarse();
        int c = 0;
        for (int i = 0; i < 15; i++) c += int'(t[i]);
        return c;
    endfunction

    // reset asserted from high, so every flip-flop sees a falling edge
    task automatic power_up(input real ratio);
        plant.slow = ratio;
        plant.drift = 0.0;
        plant.reference_on = 1'b1;
        rst_n = 1'b1;
        #0.3 rst_n = 1'b0;
        #9 rst_n = 1'b1;
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            tick(1);
            cycles++;
        end
    endtask

    task automatic wait_state(input int target, input int limit, output int cycles);
        cycles = 0;
        while (state() != target && cycles < limit) begin
            tick(1);
            cycles++;
        end
    endtask

    // p-p of the fine code and the lowest level over n cycles
    task automatic hold(input int n, output int low, output int high, output int least, output bit dropped);
        low = 255;
        high = 0;
        least = 15;
        dropped = 1'b0;
        repeat (n) begin
            tick(1);
            if (int'(f) < low) low = int'(f);
            if (int'(f) > high) high = int'(f);
            if (int'(level) < least) least = int'(level);
            if (!lock) dropped = 1'b1;
        end
    endtask

    // outputs that must agree every cycle
    int rule_fail = 0;
    int previous_state = 0;
    always @(posedge clk) begin
        #0.3;
        if (rst_n) begin
            if (ota_en && (park || !ring_en)) begin
                rule_fail++;
                if (rule_fail < 4) $display("ASSERT ota_en %0d park %0d ring_en %0d at %0t", ota_en, park, ring_en, $time);
            end
            if (ring_en != div_en) begin
                rule_fail++;
                if (rule_fail < 4) $display("ASSERT ring_en %0d div_en %0d at %0t", ring_en, div_en, $time);
            end
            if (state() == previous_state && state() != TRACK && state() != WAKE && (ota_en || !park)) begin
                rule_fail++;
                if (rule_fail < 4) $display("ASSERT loop closed in state %0d at %0t", state(), $time);
            end
            if (state() == previous_state && (state() == STANDBY || state() == BIAS) && ring_en) begin
                rule_fail++;
                if (rule_fail < 4) $display("ASSERT ring running in state %0d at %0t", state(), $time);
            end
            if (lock && level < 4'd5) begin
                rule_fail++;
                if (rule_fail < 4) $display("ASSERT lock at level %0d at %0t", level, $time);
            end
            if (^{t, f, ota_en, park, gsel, ring_en, div_en, lock, lol, level, reg_rdata} === 1'bx) begin
                rule_fail++;
                if (rule_fail < 4)
                    $display("ASSERT unknown output at %0t: t %h f %h lock %b lol %b level %h rdata %h en %b%b%b%b%b", $time,
                             t, f, lock, lol, level, reg_rdata, ota_en, park, gsel, ring_en, div_en);
            end
        end
        previous_state = state();
    end
