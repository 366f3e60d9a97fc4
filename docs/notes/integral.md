# Integral path: cmp_sa, qlk_integ, quadlock_ctrl, logic bench, co-simulation (first cut)

## Files
- `spice/cmp_sa.sp`: comparator, `.subckt cmp_sa vdd vss vctrl vmid ck az up` (ports as in
  `docs/cells.md`). 47 FinFETs (ASAP7 LVT), 6 resistors, 6 capacitors, 27 `{cwire}` capacitors (one on every internal net).
- `scripts/qlk/comparator.py`: command bench, `python3 scripts/quadlock.py comparator --corner tt`.
- `rtl/qlk_integ.sv`: integral accumulator. `rtl/quadlock_ctrl.sv`: minimal top.
- `rtl/tb/tb_qlk_integ.sv`, `rtl/tb/tb_quadlock_ctrl.sv`: self-checking logic benches.
- `scripts/qlk/rtl.py`: command bench, `python3 scripts/quadlock.py rtl`.
- `scripts/qlk/cosim.py`: `build(folder)`, `instance_lines(vvp, vdd, ...)`, `smoke(env)`.
- `tests/faults/acc_sign_inverted.patch`: planted fault for the rtl row.

## cmp_sa
Chain: input RC on both inputs (12.5 k, 400 fF: 5 ns, so the pole is 31.8 MHz at tt, 22 MHz at
ss and 49.7 MHz at ff, at most 50 MHz at every corner) -> transmission gates (gp takes the
filtered VCTRL, gn the filtered VMID while az = 0; both take VMID while az = 1) -> two
resistor-loaded NMOS preamp stages (gain about 5 each, about 9 uA each, tails gated by VMID) with
output offset storage after each stage (5 fF coupling caps, next inputs reset to VMID while
az = 1) -> StrongARM (8-fin inputs) -> two equal inverters -> NOR SR latch -> output inverter
(with a dummy on the other latch node).
Clocking as in the loop: az = REF_Ib (high in the second half of the cycle), ck = REF_CK_LATE
(rises T/8 after REF_I). The preamp is released when REF_I rises and the latch decides 0.5 ns
later. up = 1 when vctrl > vmid, checked at +-50, +-150 and +-300 mV as well (tt, in a scratch
run).

Bench (`scripts/qlk/comparator.py`), reference period 4 ns, 20 ps clock edges, 2 ps step:
- `cmp_offset_mv`: bisection over 14 decisions from +-10 mV, so the resolution is 1.2 uV. Each
  decision is the second one of a two-cycle run that starts from the zeroed operating point,
  with vctrl driven by an ideal source.
- `cmp_delay_ps`: ck at 50 % to up at 90 % (rising) or 10 % (falling), with 10 mV of overdrive
  past the trip point and the latch preset the other way. The larger of the two is printed.
- `cmp_kickback_mv`: vctrl is driven through 10 k || 400 fF (times rscale, cscale) from
  VMID + 5 mV. The figure is the largest |vctrl - drive| over cycles 7 and 8 of an 8-cycle run.
- `cmp_power_mw`: vdd power over the same two cycles. The ck and az drivers are not included.

Figures. Command: `python3 scripts/quadlock.py comparator --corner <c>`, final cell, one run each.

| corner | cmp_offset_mv | cmp_kickback_mv | cmp_delay_ps | cmp_power_mw |
|---|---|---|---|---|
| tt (0.70 V, 25 C) | -0.00061 | 0.0311 | 46.9 | 0.0124 |
| ss (0.665 V, 100 C) | -0.00061 | 0.0284 | 65.9 | 0.0084 |
| ff (0.735 V, 0 C) | -0.00061 | 0.0322 | 35.0 | 0.0204 |

- The systematic offset is below the 1.2 uV resolution (the cell is mirror-symmetric). The
  latch's hysteresis after the fix is +-0.24 uV (scratch run, see failures below).
- Kickback: nearly all of the 0.031 mV is a DC shift (+0.0285 mV). The switching ripple is
  only 2.6 uV peak to peak. At the operating point the shift is 0, so it is not leakage. It is
  the net charge that the gates move each cycle, about 11 aC, from the VCTRL side to the VMID
  side. At 1.6 ps/mV it is worth 0.05 ps. Budget 0.2 mV: met.
- Power: 12 uW at tt against a 50 uW budget: met. The two preamp tails use most of it.
- Offset sigma (budget 1 mV): not measured by a project bench; the mismatch bench comes later.
  A scratch estimate was run outside the project (`/tmp`): the file's devices got `delvtrand`
  drawn at 20 mV·sqrt(2/nfin), Python `random.Random(12345)`, 10 seeds, the same bisection
  (±25 mV, 12 steps), tt. Result: sigma 0.50 mV, mean -0.08 mV. Ten seeds only give sigma
  to about ±35 %, so the mismatch bench must confirm it with 30 seeds.

## Design failures (cause and fix)
1. **Hysteresis of ±0.72 mV.** The SR latch's NAND gates loaded the StrongARM outputs o1 and
   o2 directly. Their gate charge depends on the stored state, so the trip point moved with
   the last decision: +0.72 mV after a 0 and -0.72 mV after a 1. (The first bisection read
   this as a -0.73 mV "offset".) Fix: o1 and o2 each drive an equal inverter, which is in the
   same state at every decision, and a NOR SR latch follows. The hysteresis is now ±6 uV
   with one stage and ±0.24 uV in the final cell.
2. **Unequal switch loads on the filtered inputs.** The filtered VMID node (vfm) carried
   three gates and the tail's gate, and the filtered VCTRL node (vf) carried one. Fix: the
   zero gates, the tail gates and the reset switches go to the `vmid` port itself, so vf and
   vfm each carry one gate. The -0.79 mV reading moved to -0.73 mV, which was still
   hysteresis (failure 1).
3. **Offset sigma 3.2 mV with one preamp stage** (scratch estimate as above, 10 seeds). Cause:
   about 16 mV sigma of StrongARM mismatch divided by a gain of only about 4.75. Fix: a second
   equal preamp stage, with its own output offset storage, brought it to 0.72 mV. The
   StrongARM inputs went from 4 to 8 fins (cross-coupled nmos 2 to 4) and it fell to
   0.50 mV. Power rose from 6.3 to 12.4 uW and delay fell from 61 to 47 ps.
4. **Bench timing mistake** (first scratch deck). az fell at the same moment ck rose, so the
   latch decided on its reset inputs (wrong decisions at ±5 mV). az now falls 0.5 ns before
   ck, as REF_Ib falls when REF_I rises.
5. **Bench measure.** `.meas ... MAX v(vctrl,vdrv)` fails in ngspice ("no such vector"). The
   difference is now taken from a B source, `v(kick)`.

## qlk_integ (rtl/qlk_integ.sv)
Ports: `clk rst_n en up load preset[7:0] gear_ovr_en gear_ovr` in,
`fine[7:0] acc_o[11:0] clamp_lo clamp_hi gear` out. Parameters: FRAC=4, EXT=4, HOLD=16, NREV=2,
RUN_UNLOCK=32, SEED=15'h2A5B.
- **Sign.** up = 1 moves the code down (less capacitance, faster ring). There is no dead zone.
- **Acquiring gear.** ±1 LSB on every second cycle. On a reversal (the decision is opposite to
  the last step) no step is taken and the path holds for HOLD = 16 cycles. The second
  reversal switches to the locked gear (NREV = 2: the code has crossed the target twice).
- **Locked gear.** ±1/16 LSB every cycle into the 4 fractional bits. fine = integer part +
  the carry of a first-order ΣΔ on the fraction, with 4 more bits below it. A 15-bit LFSR
  (x^15+x^14+1, fixed seed) dithers the lowest of those bits, and only when the fraction is
  not zero. So the mean is exact at whole codes, with at most 1/512 LSB of bias otherwise.
- **Fall-back.** 32 decisions of the same sign in a row in the locked gear (a drift of 2 LSB)
  return it to the acquiring gear, which serves the relock after a drift (architecture
  section 3).
- **Clamps.** The accumulator is limited to [0, 255.0]. The ΣΔ adds no carry at 255, so the
  code never wraps. clamp_lo or clamp_hi rises when a step is refused at a rail and falls at
  the first step away from it.
- **Presets.** Before the first edge after reset, and on a `load` cycle, the accumulator
  reads {preset, 0}. The output shows the preset during reset, and the path steps from it at
  the first edge. `gear_ovr_en` forces the gear.

## quadlock_ctrl (rtl/quadlock_ctrl.sv)
Ports, in the order the co-simulation fixes: `clk rst_n cmp_up n32 ovr_en ovr_coarse[3:0] ovr_fine[7:0]`
in; `t[14:0] f[7:0] ota_en park gsel ring_en div_en gear` out.
- During reset, t shows the coarse preset and f the fine preset: ovr_coarse and ovr_fine when
  ovr_en is 1, otherwise 8 and 128. Both are taken at the first edge.
- qlk_integ runs from the first edge.
- ota_en = ring_en = div_en = 1, park = 0, gsel = n32.
- The header says that the sequencer, band search, lock detector and registers come later.
- `verilator --lint-only -Wall` is clean.

## Logic bench
Command: `python3 scripts/quadlock.py rtl`. Result: **`failures = 0`**. Both benches ran under
Icarus 13.0 and Verilator 5.046: tb_qlk_integ 27 checks, tb_quadlock_ctrl 9 checks, the same
output from both simulators. The plant stand-in is y, a first-order lag of the fine code
(alpha = 1 or 0.25 a cycle), with up = (y > target).

Checks:
- reset values
- acquiring slope: exactly +1 on every second edge for 41 edges
- reversal hold: the code leaves 121 on the 19th edge (idle, reversal, 16 held, step)
- the gear switches exactly at the second reversal
- the locked step is exactly 1/16 for 200 cycles
- ΣΔ mean over 4096 cycles against targets 120.3125, 77.7 and 200.03: errors +0.004,
  -0.005 and -0.030 LSB (limit 1/16)
- peak to peak after lock: integer part ≤ 1 and fine ≤ 2 (1 LSB plus the dither) at all three
  targets
- fall-back to acquiring 32 cycles after a 60 LSB jump, then relock to a mean of 140.25
- en = 0 holds the code
- clamps at 255 and at 0, in both gears, with the flags, no wrap over 300 cycles, and the flags
  release
- load, and async reset
- the thermometer decode of all 16 coarse codes, with the preset kept
- gsel follows n32
- through the top: from 40 to a target of 60.4, the locked gear in 68 cycles and a mean of
  60.3999

Per-cycle assertions: no jump of more than 2 codes, fine = integer part (+ carry in the locked
gear), and the clamp flags only at 0 or 255.

A simulator that is missing, a bench that does not build, and a run that stops before its
RESULT line each count as 1 failure. This was shown on a copy in /tmp: PATH without Icarus
gave `failures = 2`, and a syntax error gave `failures = 4`.

Planted fault: the repo was copied to /tmp and `patch -p1 < tests/faults/acc_sign_inverted.patch`
applied there. The result was `failures = 48` (20 + 20 + 4 + 4), against 0 without the patch.

## Co-simulation (scripts/qlk/cosim.py)
- **`build(folder)`** runs `iverilog -g2012 -s quadlock_ctrl` on qlk_integ and quadlock_ctrl
  and returns the .vvp file.
- **`instance_lines(vvp, vdd, name="qlk", prefix="", delay="10p", edge="10p", load="1f")`**
  returns the SPICE lines:
  - `adc_bridge`: threshold vdd/2, 10 ps delays
  - `d_cosim simulation="ivlng" sim_args=[<vvp>] delay=10p`
  - `dac_bridge`: 0 to vdd, 10 ps delays and edges
  - the instances: 17 input bits (clk, rst_n, cmp_up, n32, ovr_en, ovr_coarse3..0,
    ovr_fine7..0) and 29 output bits (t14..t0, f7..f0, ota_en, park, gsel, ring_en, div_en,
    gear), each port MSB first. The analog nodes are named as the ports (`ovr_coarse0`, `t0`,
    `f0` and so on).
- **Smoke run.** Command: `cd scripts && python3 -m qlk.cosim` (tt; there is no entry for it in
  quadlock.py's BENCHES). It runs 60 edges after reset (245 ns), 10 ps max step: the clock, a
  scripted cmp_up (0, then 1 after edge 20, then 0 after edge 40), ovr_en = 0. All checks pass
  (`cosim_failures = 0`):
  - reset: f = 128, t0..t7 high, and the controls
  - acquiring 129..138, +1 on every second edge
  - 138 held on edges 21..37, first step down on edge 38
  - locked gear from edge 42
  - locked: the code dithers between 136 and 137 (7 of 15 high) and is 137 after 16 edges
- **Cost.** `cosim_us_per_step = 57.0` µs per accepted time point with the logic, and
  8.8 µs for the same deck with the logic replaced by resistors. d_cosim and its 46 bridges
  therefore cost about 48 µs a step. A loop deck of about 300 FinFETs costs of the order of
  ms a step (7 µs per device per Newton iteration), so the logic adds a few per cent.

## Not done, or not measured
- **Offset sigma** is not measured by the project's mismatch bench. Only the scratch estimate
  above (10 seeds) was run.
- **Comparator at the temperature ends of each process:** only the three corners as defined
  (tt 25 C, ss 100 C, ff 0 C) were run.
- **Kickback** was measured with an ideal VMID source. The cell also switches charge into its
  `vmid` port (zero gates, reset switches), so the reference-path bench should measure VMID
  ripple with cmp_sa attached (DR-1, 0.1 mV).
- **Comparator clock phase** (DR-3 test: the phase error moves < 1 ps when the comparator
  clock is moved over four positions) needs the closed loop and was not run.
- **Co-simulation with transistors** was not run: the smoke deck is logic only.
