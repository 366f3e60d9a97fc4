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
    parameter int RELEASE_PS = 0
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

    // register writes, one a cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            reg_we <= 1'b0;
            reg_addr <= '0;
            reg_wdata <= '0;
        end else if (step < WRITES) begin
            step <= step + 1'b1;
            reg_we <= 1'b1;
            case (step)
                3'd0: begin reg_addr <= 4'h2; reg_wdata <= 8'(COARSE); end
                3'd1: begin reg_addr <= 4'h3; reg_wdata <= 8'(FINE); end
                3'd2: begin reg_addr <= 4'h4; reg_wdata <= 8'(LEVEL); end
                3'd3: begin reg_addr <= 4'h5; reg_wdata <= 8'(WAIT); end
                default: begin reg_addr <= 4'h0; reg_wdata <= {5'b0, 1'b1, 1'b0, 1'(N32)}; end
            endcase
        end else begin
            reg_we <= 1'b0;
        end
    end

    quadlock_ctrl #(.BIAS_CYCLES(BIAS_CYCLES)) u_ctrl (
        .clk      (clk),
        .clk_late (clk_late),
        .rst_n    (rst_n),
        .cmp_up   (cmp_up),
        .div_i    (div_i),
        .div_q    (div_q),
        .reg_we   (reg_we),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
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
