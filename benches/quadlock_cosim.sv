// quadlock_ctrl as the loop bench co-simulates it: the register port is driven by a short
// write sequence after reset release, so the sequencer's override path starts phase acquisition
// from the preset codes and step level at the end of bias settle.
`timescale 1ns / 1ps

module quadlock_cosim #(
    parameter int COARSE = 8,
    parameter int FINE = 128,
    parameter int LEVEL = 4,
    parameter int WAIT = 2,
    parameter int N32 = 1,
    parameter int BIAS_CYCLES = 16,
    parameter int RELEASE_PS = 0,
    // 1: each write is on the port from the reset on, so the first lands on the first edge, and
    // the control word (override enable) goes first: the codes and level land by the fourth edge
    // and the wait on the fifth, so a bias settle of 4 cycles takes them
    parameter int EARLY = 0
) (
    input  logic        clk,
    input  logic        clk_late,
    input  logic        rst_n,
    input  logic        cmp_up,
    input  logic        div_i,
    input  logic        div_q,
    output logic [14:0] t,
    output logic [7:0]  f,
    output logic        ota_en,
    output logic        park,
    output logic        gsel,
    output logic        ring_en,
    output logic        div_en,
    output logic        lock,
    output logic        lol,
    output logic [3:0]  level
);
    localparam int WRITES = 5;

    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    logic [2:0] step;
    logic       ota_en_now, park_now, ring_en_now, div_en_now;

    localparam logic [7:0] CONTROL = {5'b0, 1'b1, 1'b0, 1'(N32)};

    // register writes, one a cycle
    logic       write_we;
    logic [3:0] write_addr;
    logic [7:0] write_data;

    always_comb begin
        write_we = step < WRITES;
        case (EARLY == 0 ? step : step == 3'd0 ? 3'd4 : step - 3'd1)
            3'd0: begin write_addr = 4'h2; write_data = 8'(COARSE); end
            3'd1: begin write_addr = 4'h3; write_data = 8'(FINE); end
            3'd2: begin write_addr = 4'h4; write_data = 8'(LEVEL); end
            3'd3: begin write_addr = 4'h5; write_data = 8'(WAIT); end
            default: begin write_addr = 4'h0; write_data = CONTROL; end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            reg_we <= 1'b0;
            reg_addr <= '0;
            reg_wdata <= '0;
        end else begin
            if (step < WRITES) step <= step + 1'b1;
            reg_we <= write_we;
            reg_addr <= write_addr;
            reg_wdata <= write_data;
        end
    end

    quadlock_ctrl #(.BIAS_CYCLES(BIAS_CYCLES)) u_ctrl (
        .clk      (clk),
        .clk_late (clk_late),
        .rst_n    (rst_n),
        .cmp_up   (cmp_up),
        .div_i    (div_i),
        .div_q    (div_q),
        .reg_we   (EARLY != 0 ? write_we : reg_we),
        .reg_addr (EARLY != 0 ? write_addr : reg_addr),
        .reg_wdata(EARLY != 0 ? write_data : reg_wdata),
        .reg_rdata(reg_rdata),
        .t        (t),
        .f        (f),
        .ota_en   (ota_en_now),
        .park     (park_now),
        .gsel     (gsel),
        .ring_en  (ring_en_now),
        .div_en   (div_en_now),
        .lock     (lock),
        .lol      (lol),
        .level    (level)
    );

    // The release of the ring, dividers, OTA and park switch is moved RELEASE_PS after the
    // logic's edge: where the dividers start against the reference sets the loop's phase step.
    // div2_iq has no enable and holds what the supply ramp left: with DIV_Q high at the release
    // DIV_I rises half a reference cycle later, so the shift is then half a cycle longer.
    localparam int PERIOD_PS = 4000;
    real  shift_ns = RELEASE_PS / 1000.0;
    logic ring_en_was = 1'b0;

    always @(ota_en_now, park_now, ring_en_now, div_en_now) begin
        if (ring_en_now && !ring_en_was)
            shift_ns = ((RELEASE_PS + (div_q ? PERIOD_PS / 2 : 0)) % PERIOD_PS) / 1000.0;
        ring_en_was = ring_en_now;
        ota_en  <= #(shift_ns) ota_en_now;
        park    <= #(shift_ns) park_now;
        ring_en <= #(shift_ns) ring_en_now;
        div_en  <= #(shift_ns) div_en_now;
    end
endmodule
