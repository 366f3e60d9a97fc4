`timescale 1ps / 1fs

// reset, register writes and die temperature by reference cycle counted from reset release;
// writes are driven on the falling edge, so the logic takes each on the next rising edge
module qlk_host (
    input  logic       clk,
    output logic       rst_n,
    output logic       reg_we,
    output logic [3:0] reg_addr,
    output logic [7:0] reg_wdata,
    output real        temp,
    output int         cycle       // since reset release, -1 before it
);
    import qlk_model_pkg::*;

    int reset_cycles, run_cycles, writes, steps;
    int write_cycle[0:255], write_addr[0:255], write_data[0:255];
    int step_cycle[0:63];
    real step_temp[0:63];
    int held;

    initial begin
        reset_cycles = int'(value("reset_cycles", 0));
        run_cycles = int'(value("run_cycles", 0));
        writes = count("host_writes") / 3;
        steps = count("temp_steps") / 2;
        assert (writes >= 0 && writes <= 256 && steps >= 0 && steps <= 64)
            else $fatal(1, "host: host_writes or temp_steps missing or too long");
        for (int k = 0; k < writes; k++) begin
            write_cycle[k] = int'(value("host_writes", 3 * k));
            write_addr[k] = int'(value("host_writes", 3 * k + 1));
            write_data[k] = int'(value("host_writes", 3 * k + 2));
        end
        for (int k = 0; k < steps; k++) begin
            step_cycle[k] = int'(value("temp_steps", 2 * k));
            step_temp[k] = value("temp_steps", 2 * k + 1);
        end
        temp = value("temp_c", 0);
        rst_n = 1'b0;
        reg_we = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 8'd0;
        cycle = -1;
        held = 0;
    end

    always @(negedge clk) begin
        if (!rst_n) begin
            held++;
            if (held >= reset_cycles) begin
                rst_n <= 1'b1;
                cycle <= 0;
            end
        end else begin
            cycle <= cycle + 1;
            reg_we <= 1'b0;
            for (int k = 0; k < writes; k++)
                if (write_cycle[k] == cycle + 1) begin
                    reg_we <= 1'b1;
                    reg_addr <= 4'(write_addr[k]);
                    reg_wdata <= 8'(write_data[k]);
                end
            for (int k = 0; k < steps; k++)
                if (step_cycle[k] == cycle + 1)
                    temp <= step_temp[k];
            if (cycle + 1 >= run_cycles)
                $finish;
        end
    end
endmodule
