`timescale 1ns / 1ps

module qlk_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    output logic       n32,
    output logic       standby,
    output logic       ovr_en,
    output logic       restart,
    output logic       channel_write,
    output logic       lol_clear,
    output logic [3:0] ovr_coarse,
    output logic [7:0] ovr_fine,
    output logic [3:0] ovr_level,
    output logic [3:0] wait_cycles,

    input  logic       lock,
    input  logic       lol,
    input  logic       cal_error,
    input  logic       clamp,
    input  logic [3:0] state,
    input  logic [3:0] coarse,
    input  logic [7:0] fine,
    input  logic [3:0] level,
    input  logic [7:0] frac,
    input  logic [7:0] count
);
    localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, COARSE = 4'h2, FINE = 4'h3,
                           LEVEL = 4'h4, WAIT = 4'h5, FRAC = 4'h6, COUNT = 4'h7;

    logic write_ctrl;
    assign write_ctrl = we && addr == CTRL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n32           <= 1'b1;
            standby       <= 1'b0;
            ovr_en        <= 1'b0;
            restart       <= 1'b0;
            channel_write <= 1'b0;
            lol_clear     <= 1'b0;
            ovr_coarse    <= 4'd8;
            ovr_fine      <= 8'd128;
            ovr_level     <= 4'd0;
            wait_cycles   <= 4'd8;
        end else begin
            restart       <= write_ctrl && wdata[3];
            channel_write <= write_ctrl && wdata[0] != n32;
            lol_clear     <= we && addr == STATUS && wdata[1];
            if (write_ctrl) begin
                n32     <= wdata[0];
                standby <= wdata[1];
                ovr_en  <= wdata[2];
            end
            if (we && addr == COARSE) ovr_coarse  <= wdata[3:0];
            if (we && addr == FINE)   ovr_fine    <= wdata;
            if (we && addr == LEVEL)  ovr_level   <= wdata[3:0];
            if (we && addr == WAIT)   wait_cycles <= wdata[3:0];
        end
    end

    always_comb begin
        case (addr)
            CTRL:    rdata = {5'd0, ovr_en, standby, n32};
            STATUS:  rdata = {state, clamp, cal_error, lol, lock};
            COARSE:  rdata = {4'd0, coarse};
            FINE:    rdata = fine;
            LEVEL:   rdata = {4'd0, level};
            WAIT:    rdata = {4'd0, wait_cycles};
            FRAC:    rdata = frac;
            COUNT:   rdata = count;
            default: rdata = 8'd0;
        endcase
    end
endmodule
