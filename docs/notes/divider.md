# Divider chain: design notes (first cut)

Cells `spice/div2_tspc.sp`, `spice/div78_tspc.sp`, `spice/div2_iq.sp`; bench
`scripts/qlk/divider.py` (`python3 scripts/quadlock.py divider --corner tt`).

## Cells

| cell | ports after `vdd vss` | devices | topology |
|---|---|---|---|
| div2_tspc | `ck en q` | 15 | 9-device positive-edge TSPC flip-flop with y fed back (y toggles on ck rising), output inverter q = not y, en inverter; en = 0 pulls stage 2's node b low and cuts its precharge, so y = 1 and q = 0 statically whatever ck does |
| div78_tspc | `ck sel en q` | 65 | 4-stage Johnson counter of positive-edge TSPC flip-flops (levels alternate, y0 = q0, y1 = not q1, ...); FF0's first stage is the gate not(q3 + q2·selb), so sel = 1 gives /8 (q3 4 of 8) and sel = 0 skips state 1111 for /7 (q3 3 of 7); a negative-edge TSPC flip-flop retimes q3 by half a ck cycle and q = nand(y3, rb) = q3 + r is high 3.5 of 7; sel = 1 holds rb high (q = q3). en = 0 presets the counter to 0000 through one device a flip-flop |
| div2_iq | `ck divi divib divq divqb` | 28 | two identical differential static latches (transmission-gate pair into a cross-coupled keeper), each node buffered by an output inverter that drives both the detector and the next latch; master transparent on ck low (I changes on ck falling), slave on ck high (Q copies I half a ck period later); cn = not ck, cp = not cn |

Chain total 108 devices. Every device's size and reason is beside it in the cell.

Interface facts for the parent and the logic:
- div78_tspc's preset is one device a flip-flop on its output node, which floats only while ck is
  low. div2_tspc holds q = 0 when en = 0, so the two cells must share the same `en` (the logic's
  div_en), as the architecture has it. With div78's en low and its ck running, the preset devices
  would fight the flip-flops' output stages.
- en acts on div2_tspc's stage 2 only: after en 0 -> 1 the first q edge comes on a rising edge
  of ck (no runt), and div78_tspc starts counting from 0000 on that edge.
- Clock loads: div2_tspc's ck input is 7 fins of gate (the out_buf div_ck tap drives it);
  div78_tspc's ck is 32 fins; div2_iq's ck is one inverter of 1 + 1 fins.
- div2_iq has no enable (none in its port list): in standby its static latches hold their state.
- The Johnson /8 has the usual unused cycle (0100, 1010, ...); it is reachable only from a glitch
  and is left by the next standby preset. Not self-correcting otherwise.

## Figures

Commands, each run once, one ngspice process at a time:
`python3 scripts/quadlock.py divider --corner tt` (then `--corner ss`, `--corner ff`).

| figure | budget | tt (0.7 V, 25 C) | ss (0.665 V, 100 C) | ff (0.735 V, 0 C) |
|---|---|---|---|---|
| div2_duty_pct (3.5 GHz out) | 50 ± 1 | 50.068 | 50.347 | 49.903 |
| div78_duty_n28_pct | 50 ± 0.2 | 49.963 | 50.023 | 49.940 |
| div78_duty_n32_pct | 50 ± 0.2 | 49.978 | 50.016 | 49.960 |
| iq_error_n28_ps | ≤ 2 | +0.34 | -1.16 | +0.88 |
| iq_error_n32_ps | ≤ 2 | +0.48 | -0.31 | +0.76 |
| compl_skew_ps | ≤ 1 | 0.25 | 0.43 | 0.17 |
| div2_fmax_ghz | ≥ fastest band (≈ 16 GHz at ff, DR-12) | 40 | 28 | 46 |
| div78_fmax_ghz | ≥ fastest band / 2 (≈ 8 GHz at ff) | ≥ 30 (1) | ≥ 22 (1) | ≥ 35 (1) |
| div_power_mw (8 GHz in) | ≤ 0.6 | 0.0129 | 0.0110 | 0.0157 |
| div_restart_ok | 1 | 1 | 1 | 1 |

(1) The bench's 3-fin driver stopped swinging to 5 %/95 % of vdd at the next point (35, 26 and
40 GHz) before div78_tspc failed: the figure is a lower bound. div2_fmax failed at the next point
(46, 34, 52 GHz) on the full-level criterion, so it is the divider's own limit within the points.
Every lower point passed, down to 4 GHz (div2) and 2 GHz (div78), so the dynamic nodes also hold
at the slow bands.

Also measured (scratch script, not a project file): with the wire loads doubled (cwire = 0.3 fF,
tt) div2 duty 50.77 / 50.87 %, div78 duty 50.043 / 50.043 %, I/Q error -1.38 / -0.60 ps, complement
skew 0.42 ps, power 0.017 mW (N = 28 / 32).

Run time: about 5 to 6 minutes a corner (chain N = 28, 14 ns, about 45 s; chain N = 32 with the
restart, 27 ns, about 100 s; the rest is the f_max points).

The bench runs the restart at N = 32; the same check at N = 28 (scratch script, tt) also gave 1.

Not measured: jitter of the chain (budget 0.1 ps), en rising at other phases of ck than the one
bench point, standby with the ring stopped (the
bench keeps the input running through standby, the harder case for "stops"), and mismatch
(div2_iq is in the mismatch bench's list; that bench does not exist yet).

## How the bench measures

- Input: ideal pulse, 12 ps edges, into a 3-fin inverter (the out_buf div_ck tap), own supply.
- Loads: each of divi, divib, divq, divqb drives an inverter of 2 + 2 fins (4 fins of gate) and
  0.5 fF, on the driver's supply.
- Crossings at vdd/2, linearly interpolated from a 1 ps maximum step (trap).
- I/Q error: divq rising minus divi rising minus T/4, mean over the cycles from 1.5 to 3.5 output
  periods after en rises (div2_iq starts from its metastable DC point and settles in its first
  cycle). It equals div78's low time minus half its period plus the master/slave delay
  difference (about -0.3 ps at /8 and -0.8 ps at /7 at tt: the /7 falling edge of q is slower).
- Power: supply current of the three cells over the last two output periods at N = 32; the
  gate charge of div2_tspc's clock input is paid by the driver (by out_buf in the loop).
- Restart: en 1 -> 0 for 2 ns with the input running, then 1: div2's q must not move from 0.5 ns
  after en falls, and after en rises divi must have period 4.000 ns (± 1 %) with divq a quarter
  period behind.

## Design failures (cause and fix)

1. **Bench run reported as not finished.** Cause: a deck with a `.control` block (needed for
   `wrdata`) prints no "Total analysis time" unless asked, and `rusage totaltime` prints nothing,
   so run_ngspice rejected a complete run. Fix: plain `rusage` at the end of the control block.
2. **Retime would have latched high (found reading the draft, before simulation).** Cause: the
   first draft of div78_tspc sampled its own output q = q3 + r for r, so once r was 1, q stayed 1
   and r stayed 1. Fix: an inverter z3 = q3 feeds the retime flip-flop and FF0's gate.
3. **div2_tspc duty 49.36 % first, then 52.2 %.** Cause: y falls straight from ck (one stage) but
   rises only after b discharges (two stages); with a 1 + 1 fin pull-down y fell late, with 2 + 2
   early. Fix: 1-fin ck device over a 2-fin b device, and the output inverter's NMOS at 4 fins
   against 3 for the PMOS: 50.07 % (tt), 49.90 to 50.35 % over corners.
4. **/7 duty 49.54 %, I/Q error 9.2 ps at N = 28 (first cut).** Cause: q's /7 falling edge (ck
   falling -> rb rising -> nand) and its rising edge (ck rising -> y3 falling -> nand) ran through
   unequal paths, and I/Q error follows div78's low time one for one. Fix: sized y3's fall
   (2 + 1 fins), b3's evaluation (3 + 3), y3's pull-up (4) and the nand (3-fin PMOS, 2-fin NMOS)
   with an ideal 50 % clock to /7 and /8 both within 0.05 ps.
5. **I/Q error -3.1 ps at ss, N = 28.** Cause: at /7, q falls through the bottom device of the
   nand's stack (rb), a slower edge than the /8 fall through the top device; div2_iq's clock
   inverter reads the slow edge late, and at ss the div2 duty (+0.35 %) and the /7 retime add in
   the same sense. Fix: bottom nand device 3 fins (sharper /7 edge) and the retime's rb pull-up
   2 fins: -1.16 to +0.88 ps over corners, +0.34 ps at tt.
6. **f_max run stopped with "Timestep too small" at the clock node.** Cause not isolated: the
   deck drove two div78_tspc and two div2_iq from one 3-fin inverter. Fix: one driver an
   instance and, as the load, div2_iq's clock input (an inverter of 1 + 1 fins) and 0.5 fF.
7. **f_max passed where the output no longer switched fully.** Cause: counting vdd/2 crossings
   only; at 52 GHz div2_tspc's q swung 0.03 to 0.64 V and still "divided". Fix: a point passes
   only with 5 %/95 % levels and, for div2_tspc, with the div78_tspc it drives still dividing.
