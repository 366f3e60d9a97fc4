# vco: ring, banks, output buffer and the ring bench (first cut)

Cells: `spice/ring_core.sp`, `spice/capbank_coarse.sp`, `spice/capbank_fine.sp`,
`spice/out_buf.sp`, parent `spice/vco.sp` (wires only). Bench: `scripts/qlk/ring.py`
(`python3 scripts/quadlock.py ring --corner C [--temp T]`), with `find_codes(env, f)` for the
loop bench. Plot: `scripts/plot_tuning.py` writes `docs/plots/tuning.png`.

## Topology

- **ring_core** (12 devices): three inverters, 48/48 fins, whose NMOS sources share a virtual
  ground `vsn`. The footer is a 240-fin mirror of the 2-fin, 10 uA bias definition (gate at
  `vbn`, up to 1.2 mA, the ring draws 0.76 mA, so it sits near the edge of saturation and `vsn`
  stays at about 60 mV: lightly starved, almost rail-to-rail swing) in parallel with an 18-fin
  device on `vctrl` (the trim part, ~1.5 % of the current at VMID). f is close to proportional to
  the footer current over the node capacitance, so Kvco/f = gm(vctrl)/I(footer), 13 %/V at tt.
  Stage 0 is a NAND with `en` (series enable device, and a 2-fin pull-up); stages 1, 2 carry an
  always-on series device so all three pull-downs match. `en = 0` parks the ring at
  out0 = 1, out1 = 0, out2 = 1 with no static current, and the ring starts from that state on
  its own when `en` rises. 20 fF on `vsn` keeps the footer current DC through a cycle.
  11.7 fF a node (`Cb0..2`) sets where the bands sit.
- **capbank_coarse** (15 devices): 15 thermometer elements, one switch each (2.5 fins a fF:
  R·C about 2 ps), element k on node n(k mod 3). Sized for an equal frequency ratio, 6.2 % a step
  at tt, by measuring the loaded ring (see the notes on node weight below).
- **capbank_fine** (16 devices): all elements on n1. Bits 0..5 binary; f6, f7 drive three equal
  units of 64 LSB (ua = f6 | f7 by two parallel switches, ub = f7, uc = f6 & f7 through a static
  NAND + inverter), so each major carry compares one unit with six bits. Each C is sized so its
  small-signal on-minus-off capacitance at 8 GHz is its weight (the small bits are larger than
  binary because the 0.15 fF wire on their switch node keeps part of the C when off). LSB
  0.217 fF. `Cbal0`, `Cbal2` (7.2 fF) move part of the mid-code load onto n0 and n2.
- **out_buf** (12 devices): in → 7/3 → 10/8 → 30/24 → clk_out; a 6/5 branch from the second
  stage makes `div_ck`, so div2_tspc does not load clk_out; the 7/3 first stage again on `dum1`,
  `dum2`. The 20 fF sampler is the user's load on clk_out: the benches attach it.
- **vco**: ring out0 → out_buf `in`, out1 → `dum1`, out2 → `dum2`; both banks on out0..2.

Device count of the vco: 12 + 15 + 16 + 12 = 55 transistors (div2_tspc, 19, apart).

## Ring bench

Each run holds several loaded vco instances (vco + 20 fF on clk_out + div2_tspc with 1.5 fF on
its q for div78_tspc's clock), each with its own bias diode (10 uA into 2 fins, 1 pF on vbn,
started from its DC level) and its own VCTRL, so the instances do not pull each other. f is
counted as the logic counts it: rising crossings of vdd/2 on clk_out, 10 cycles after 16 cycles
of settling, from `wrdata` and interpolated crossings (a count that does not fit reruns once at
twice the length, then fails). Search: band table at fine 128 (two runs of 8), first band from
the slow end that reaches the target, fine code by interpolation in period, refined on the two
codes around it; a code outside 64..192 steps coarse one band toward it, at most three times.
Hold figures: `.temp` of the other end after the header's, the same band. About 16 runs,
4 to 5 minutes a corner.

## Figures (commands as run; first cut)

`python3 scripts/quadlock.py ring --corner tt` (25 C), `--corner ss` (100 C), `--corner ff`
(0 C) on the final netlist; `--corner ss --temp 0` and `--corner ff --temp 100` on the netlist
before out_buf's last two stages were enlarged (the ring, banks and out_buf's first stage were
the same, so only the edge and buffer power differ; their edge figure also had a bench bug,
not shown).

| figure | tt 25 C | ss 100 C | ff 0 C | ss 0 C (*) | ff 100 C (*) |
|---|---|---|---|---|---|
| fine_pos_7g0 (coarse, fine) | 0.716 (7, 183) | 0.714 (0, 182) | 0.505 (15, 129) | 0.627 (1, 160) | 0.629 (14, 160) |
| fine_pos_8g0 (coarse, fine) | 0.693 (5, 177) | 0.334 (0, 85) | 0.434 (13, 111) | 0.455 (0, 116) | 0.520 (12, 133) |
| kvco_ghz_per_v (8 GHz codes) | 1.070 | 0.477 | 2.371 | 0.649 | 1.462 |
| coarse_step_max_pct / min | 6.269 / 6.159 | 6.872 / 6.353 | 5.998 / 5.485 | 6.924 / 6.237 | 5.959 / 5.426 |
| coarse_coverage | 2.618 | 2.764 | 2.425 | 2.767 | 2.411 |
| f band 0 / band 15, fine 128 (GHz) | 11.53 / 4.40 | 7.49 / 2.71 | 16.99 / 7.01 | 7.85 / 2.84 | 16.13 / 6.69 |
| fine_span_pct (band 15) | 15.89 | 16.13 | 15.08 | 17.07 | 14.35 |
| fine_lsb_pct_8g0 | 0.112 | 0.189 | 0.071 | 0.205 | 0.068 |
| ring_power_mw (ring + banks) | 0.535 | 0.357 | 0.748 | 0.375 | 0.719 |
| out_buf_power_mw (with div2_tspc) | 0.133 | 0.129 | 0.137 | (0.118) | (0.134) |
| duty_8g0_pct (clk_out) | 48.8 | 52.0 | 47.2 | 50.6 | 48.2 |
| clk_out_rise_ps / fall (10-90 %, 20 fF) | 13.2 / 12.9 | 22.3 / 20.4 | 8.8 / 8.8 | (25.6 / -) | (12.6 / -) |
| fine_pos_hold_7g0 / 8g0 (other end) | 0.571 / 0.555 (100 C) | 0.823 / 0.455 (0 C) | 0.180 / 0.160 (100 C) | 0.495 / 0.334 (100 C) | 0.982 / 0.810 (0 C) |
| drift_pct_per_c_7g0 / 8g0 | -0.041 / -0.038 | -0.042 / -0.053 | -0.045 / -0.046 | -0.044 / -0.047 | -0.044 / -0.047 |

(*) previous out_buf (30/24 last stage): the bracketed figures are that buffer's.

tt at the temperature ends, final netlist, `python3 scripts/quadlock.py ring --corner tt --temp 0`
and `--temp 100`: fine_pos_7g0 = 0.502 (8, 128) and 0.570 (7, 145); fine_pos_8g0 = 0.482 (6, 123)
and 0.554 (5, 141); Kvco 1.18 and 0.80 GHz/V; steps 6.105..6.353 and 6.005..6.317 %; coverage
2.620 and 2.612; span 16.12 and 15.30 %; ring 0.545 and 0.520 mW; duty 49.1 and 49.9 %;
edges 12.9/12.4 and 14.9/14.0 ps; hold 0.279/0.293 (at 100 C) and 0.775/0.756 (at 0 C);
drift -0.045..-0.050 %/°C.

So fine_pos_7g0 and fine_pos_8g0 are inside 0.25..0.75 in all seven runs (tt 0/25/100 C,
ss 0/100 C, ff 0/100 C); the thinnest margins are 0.716 (tt, 25 C), 0.714 (ss, 100 C) and
0.334 (ss, 100 C).

Steps are 100·(1 − f(k+1)/f(k)): the drop relative to the faster band. (Measured as a rise
relative to the slower band, 6.5 % a step could only cover 1.065^15 = 2.57 < 2.6, so the two
bank targets of the architecture agree only in this sense.) Coverage is f(band 0)/f(band 15) at
fine 128.

Where the margins are thin or missing (first cut, not tuned further):
- fine_pos at tt is 0.69..0.72: the search takes the first band that reaches the target at
  fine 128, so the target always lies between fine 128 and one step lower, position 0.5 to
  0.5 + step/span (about 0.74 on these bands). Re-centring only acts above code 192, which is
  itself 0.753 of the span, above the row's 0.75. At ss, 100 C both targets need band 0
  (7.0 GHz at 0.714, 8.0 GHz at 0.334): the fast end has little room left.
- Kvco spreads ×5 over corners (0.48 at ss, 100 C to 2.4 GHz/V at ff, 0 C): the trim device is
  voltage-defined at a fixed VMID = vdd/2 while the fixed part is a mirrored current, so their
  ratio swings with Vth and temperature. Against the −20 %/+25 % loop-gain budget (DR-5) this
  is the main open item (see the report: a trim pair steering a vbn current against VMID would
  track, but ring_core has no vmid port).
- Coarse coverage at ff is 2.41..2.42 (< 2.6) and the largest ss step 6.9 % (> 6.5 %): the
  bank's C scales with cscale, the ring's own device C does not.
- Fine span at band 15 (14.3..17.1 %) against 2 × largest step + 3 %: 15.9 vs 15.5 at tt,
  16.1 vs 16.7 at ss, 100 C (short), 14.3 vs 14.9 at ff, 100 C (short).
- fine_lsb_pct_8g0 0.11 % at tt and 0.19..0.20 % at ss, above the architecture's 0.04..0.1 %
  (the ΣΔ jitter line): the 8 GHz band is a low-capacitance band where the fixed fine span is a
  large fraction.
- Duty at ss, 100 C is 52.0 %, at the edge of 50 ± 2 %; the edge at ss, 100 C is 22.3 ps
  (> 20 ps; 13 ps at tt).
- Drift 0.04 to 0.053 %/°C at fixed codes, inside the 0.06 %/°C budget; over the 100 °C
  between the ends the hold position leaves 64..192 at ff (0.98 for 7 GHz from 100 C to 0 C)
  and at ss (0.82), and 0.98 is outside 16..240.

`python3 scripts/plot_tuning.py` (tt, 25 C) wrote `docs/plots/tuning.png`: the 16 bands at fine
0, 128 and 255, and f against VCTRL on the 8 GHz codes (coarse 5, fine 177): 7.88 to 8.11 GHz
over VMID ± 0.15 V, that is −1.45 % / +1.45 % (the architecture's ±1.9 % is not reached), Kvco
1.04 GHz/V over ±50 mV. The steps are equal only at fine 128: at fine 0 and 255 they alternate
from band to band, since the fine code changes how much heavier n1 is than n0 and n2.

Not measured yet: clk_out 10-90 % edge, FoM / phase noise, 256-code monotonicity sweep at every
corner (only the carries 63/64, 127/128, 191/192 at band 15, tt, on the previous fine sizing:
+1.0, +1.0, +2.5 LSB; and in capacitance by .ac at cscale 0.8/1.0/1.2 and 2× wire: carries
+0.6..+4.5 LSB), the ring bench at `--at cwire=0.3e-15`.

## Design failures (cause and fix)

1. **Operating point of several vco instances did not converge.** Cause: from all-zero, Newton
   needs gmin stepping already for one ring (stacked pull-downs on a shared `vsn`, many
   capacitor-only switch nodes); with 8 instances gmin and source stepping both failed, and the
   OP alone took 13 to 40 s. Fix: the bench starts with `uic` from the parked state
   (out0 = 1, out1 = 0, out2 = 1) and vbn at its DC level from a one-device run.
2. **A run aborted with 'timestep too small' at its last point.** Cause: tstop not a whole
   number of steps. Fix: the bench rounds the step to whole fs and tstop up to a whole number
   of steps.
3. **Instances in one run pulled each other.** Cause: a shared vbn: the rings' `vsn` ripple
   couples into the 240-fin mirror gate; counts differed by 0.15 % between windows. Fix: a bias
   diode, 1 pF and VCTRL source per instance.
4. **Coarse steps alternated 4.8 / 7.8 / 8.8 %.** Cause: a node's weight in the period falls
   as the node gets heavier; the elements rotate over three nodes that are not equally loaded
   (the fine bank's mid code, the previous elements). Fix: each element sized from the measured
   step (three passes of the band table), the n1 elements about 1.7× the others.
5. **Fine bank non-monotonic at 191 → 192 (−12 LSB) and +16 LSB at 127 → 128.** Causes: (a)
   elements spread over the three nodes have different weights; (b) unit c as two switches in
   series: with only one on, the on switch's channel (about 1.8 fF) hangs on the unit's switch
   node, so its off-state capacitance depends on f6/f7. Fix: all fine elements on n1 (one node:
   a higher code is always a heavier node), and unit c switched by one device through a static
   AND. Carries then +1.0 / +1.0 / +2.5 LSB.
6. **Frequency drifted 0.15 % over the first 15 cycles.** Cause: the switch nodes of the off
   elements start at 0 V and pump up through the switch's conduction on each negative swing.
   Fix (bench): 16 settling cycles before the 10 counted (within about 0.03 % of 80 cycles).
7. **clk_out duty 46.5 %.** Cause: the ring swings from vsn (~60 mV) to vdd and rises faster
   than it falls. Fix: out_buf's first stage 7/3 fins (from 4/3): 48.8 % at 8 GHz, tt.
8. **clk_out 10-90 % rise 25.6 ps at ss, 0 C.** Cause: last stage 30/24 fins for 20 fF plus
   wire. Fix: 42/34 with a 14/11 stage before it: 13.2 ps at tt, 22.3 ps at ss, 100 C (still
   over 20 ps there).
9. **The bench's first fall-time figure was a period minus the fall.** Cause: the 10 % and 90 %
   falling crossings were swapped. Fixed before the final runs.
