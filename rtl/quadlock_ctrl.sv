// quadlock_ctrl: the logic's top (architecture section 6), minimal cut.
//
// This cut holds the integral path only: qlk_integ runs on the fine bank from the first cycle
// after reset, the coarse code is a preset, and the analog controls sit at their running values.
// The sequencer (qlk_seq), band search (qlk_band), lock detector (qlk_lock) and register block
// (qlk_regs) come in a later issue; their ports will be added after these, which keep their order
// (the co-simulation maps ports by position).
//
// After reset: coarse = ovr_coarse and fine = ovr_fine when ovr_en (else 8 and 128), both shown
// on t and f during reset and taken at the first edge. During reset the ring and the dividers
// are gated (ring_en = div_en = 0: the ring parks, the dividers take their preset state), the
// OTA is off and VCTRL is parked at VMID; from the first edge after reset ring_en = div_en =
// ota_en = 1 and park = 0. gsel = n32. REF_CK domain (rising edge), active-low asynchronous reset.
`timescale 1ns / 1ps

module quadlock_ctrl (
    input  logic        clk,         // REF_CK
    input  logic        rst_n,
    input  logic        cmp_up,      // cmp_sa: VCTRL > VMID
    input  logic        n32,         // 1: N = 32 (8.0 GHz), 0: N = 28 (7.0 GHz)
    input  logic        ovr_en,      // take the codes below at reset
    input  logic [3:0]  ovr_coarse,
    input  logic [7:0]  ovr_fine,
    output logic [14:0] t,           // capbank_coarse: lines t0..t(c-1) high
    output logic [7:0]  f,           // capbank_fine, LSB first on the bank's ports
    output logic        ota_en,
    output logic        park,
    output logic        gsel,        // OTA gain x1 at N = 32, x28/32 at N = 28
    output logic        ring_en,
    output logic        div_en,
    output logic        gear         // 1 = locked gear
);
    logic       started;
    logic [3:0] coarse_q;
    logic [3:0] coarse_preset;
    logic [7:0] fine_preset;
    logic [3:0] coarse;

    assign coarse_preset = ovr_en ? ovr_coarse : 4'd8;
    assign fine_preset   = ovr_en ? ovr_fine : 8'd128;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started  <= 1'b0;
            coarse_q <= 4'd8;
        end else if (!started) begin
            started  <= 1'b1;
            coarse_q <= coarse_preset;
        end
    end

    assign coarse = started ? coarse_q : coarse_preset;

    // thermometer: line i is high when i < c (the bank's elements are equal-ratio, DR-6)
    always_comb begin
        for (int i = 0; i < 15; i++) t[i] = (4'(i) < coarse);
    end

    // read-back and clamp flags go to the register block and sequencer of the later issue
    /* verilator lint_off PINCONNECTEMPTY */
    qlk_integ u_integ (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (1'b1),
        .up         (cmp_up),
        .load       (1'b0),
        .preset     (fine_preset),
        .gear_ovr_en(1'b0),
        .gear_ovr   (1'b0),
        .fine       (f),
        .acc_o      (),
        .clamp_lo   (),
        .clamp_hi   (),
        .gear       (gear)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // gated in reset, running from the first edge, until the sequencer drives them
    assign ota_en  = started;
    assign park    = !started;
    assign gsel    = n32;
    assign ring_en = started;
    assign div_en  = started;
endmodule
