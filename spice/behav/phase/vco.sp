* vco in the phase domain (the loop's settling run): ring_core, its banks and out_buf as one cell.
* div_ck carries the ring's phase, 1 V a cycle, from the release on; clk_out is held low.
* The frequency is the ring bench's at the run's corner and coarse band: ring_c1..5 / ring_f1..5
* give GHz over the fine codes the loop visits at VCTRL = vdd/2, ring_v1..6 / ring_g1..6 the ratio
* to it over VCTRL (pwl: linear between and beyond the points).  ring_fnom (GHz) is N f_ref.
.subckt vco vdd vss vctrl vbn en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ f0 f1 f2 f3 f4 f5 f6 f7 clk_out div_ck
Bcode code vss V = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6) + 128*v(f7)) / {vdd}
Brun run vss V = min(max(v(en) / {vdd}, 0), 1)
Bf fr vss V = pwl(v(code), {ring_c1}, {ring_f1}, {ring_c2}, {ring_f2}, {ring_c3}, {ring_f3}, {ring_c4}, {ring_f4}, {ring_c5}, {ring_f5})
+ * pwl(v(vctrl), {ring_v1}, {ring_g1}, {ring_v2}, {ring_g2}, {ring_v3}, {ring_g3}, {ring_v4}, {ring_g4}, {ring_v5}, {ring_g5}, {ring_v6}, {ring_g6})
* the time the ring waits (ns), then its start: 1 mA into 1 pF is 1 V a ns
Ctp tp vss 1p
Btp vss tp I = (1 - v(run)) * 1e-3
* the phase less ring_fnom's ramp since the start (cycles): never the whole phase, which at
* reltol 1e-3 would lose cycles over thousands of them
Cdev dev vss 1p
Bdev vss dev I = v(run) * (v(fr) - {ring_fnom}) * 1e-3
Bph div_ck vss V = {ring_fnom} * (time * 1e9 - v(tp)) + v(dev)
Rhold clk_out vss 1k               $ no 8 GHz wave: the sampler's 20 fF sits at 0 V
Cvctrl vctrl vss 0.5f              $ ring_core's Nbb gate, 8 fins
Cvbn vbn vss 0.3f                  $ ring_core's two 2-fin tails
* the banks' switch gates on the logic's lines, about 1 fF a line
Cg_t0 t0 vss 1f
Cg_t1 t1 vss 1f
Cg_t2 t2 vss 1f
Cg_t3 t3 vss 1f
Cg_t4 t4 vss 1f
Cg_t5 t5 vss 1f
Cg_t6 t6 vss 1f
Cg_t7 t7 vss 1f
Cg_t8 t8 vss 1f
Cg_t9 t9 vss 1f
Cg_t10 t10 vss 1f
Cg_t11 t11 vss 1f
Cg_t12 t12 vss 1f
Cg_t13 t13 vss 1f
Cg_t14 t14 vss 1f
Cg_f0 f0 vss 1f
Cg_f1 f1 vss 1f
Cg_f2 f2 vss 1f
Cg_f3 f3 vss 1f
Cg_f4 f4 vss 1f
Cg_f5 f5 vss 1f
Cg_f6 f6 vss 1f
Cg_f7 f7 vss 1f
.ends vco
