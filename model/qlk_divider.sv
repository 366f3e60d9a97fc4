`timescale 1ps / 1fs

// divide by N = 28 or 32 (gsel); released on div_en, the output lagging the reference by
// div_release_ps at release; phase in reference cycles. The ring's phase arrives one tick old,
// so it is carried over that tick at the ring's frequency: the divider's phase is that of now.
// The ring and the divider start together on the tick after the enables, from their values of
// the enabling tick
module qlk_divider (
    input  logic tick,
    input  real  ring_phase,
    input  real  ring_freq,
    input  real  ref_phase,
    input  logic en,
    input  logic gsel,
    output real  phase,
    output logic running,
    output logic div_i,
    output logic div_q      // lags div_i by 90 deg
);
    import qlk_model_pkg::*;

    real release_cycles, dt;
    real last_ring, ring_now;
    real ph;

    initial begin
        release_cycles = value("div_release_ps", 0) / value("t_ref_ps", 0);
        dt = 1e-12 * value("t_step_ps", 0);
        phase = 0.0;
        running = 1'b0;
        div_i = 1'b0;
        div_q = 1'b0;
        last_ring = 0.0;
    end

    always @(posedge tick) begin
        ring_now = ring_phase + ring_freq * dt;
        if (en && !running) begin
            ph = ref_phase - release_cycles;
            running <= 1'b1;
        end else if (en) begin
            ph = phase + (ring_now - last_ring) / (gsel ? 32.0 : 28.0);
        end else begin
            ph = phase;
            running <= 1'b0;
        end
        last_ring = ring_now;
        phase <= ph;
        div_i <= en && (ph - $floor(ph)) < 0.5;
        div_q <= en && (ph - 0.25 - $floor(ph - 0.25)) < 0.5;
    end
endmodule
