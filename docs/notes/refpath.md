# Reference path and bias: design notes (ref_ppf, ref_buf, bias_cgm)

First cut on transistors, designed at tt (0.7 V, 25 °C), then run once at ss and ff.

## Cells

| cell | ports after `vdd vss` | devices | what sets the sizes |
|---|---|---|---|
| ref_ppf | `ref ppi ppq ppl` | 0 transistors; Rterm 55.8 ohm, R 795.8 ohm and C 800 fF twice, 2 x 636.6 ohm | CR high-pass → `ppi`, RC low-pass → `ppq` (Q lags I by exactly 90° at any RC, for any load equal on both); `ppl` = ref/2 = (ppi+ppq)/2; the pin sees 49.7 − j3.5 ohm at 250 MHz with the three buffers |
| ref_buf | `in out outb` | 24 transistors; Cc = Cf = 400 fF, Rf = 25 kohm | linear stage gain −Cc/Cf = −1 (x1 ±0.16 V, stays linear), 32N/48P for loop gain ~7 at 250 MHz and noise; squaring 8/12, 5/6, 4/6; complement: two inverters vs. pass gate (1N/3P) + inverter, two 1-fin cross-coupled pairs |
| bias_cgm | `en vbn vbp vbias vmid` | 23 transistors; Rs 7.1 kohm, Rsu 400 kohm, 3 x 200 fF, 1 pF | constant-gm core N1 (2 fins) / N2 (8 fins, K = 4) / Rs, 1:1 PMOS mirror; vbias from its own 2-fin diode; start-up (Rsu, NSd, NSi); power-down clamps; VMID from a self-biased 24N/36P inverter with 1 pF |

## Figures

`python3 scripts/quadlock.py refpath --corner <c>` (command bench; 10 reference cycles settled,
2 measured, 1 ps maximum step; the source's amplitude rises over the first 4 cycles):

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| ri_rise_ps | 3795.30 | 16.27 | 3566.98 | |
| rq_rise_ps | 795.22 | 1019.15 | 563.78 | |
| rib_rise_ps | 1795.46 | 2015.29 | 1570.30 | |
| rqb_rise_ps | 2795.49 | 3020.91 | 2565.07 | |
| rl_rise_ps | 309.85 | 491.60 | 167.67 | T/8 after ri |
| iq_error_ps | −0.07 | +2.88 | −3.20 | (edges: 6 ps, each term at half its skew) |
| skew_i_ps | 0.22 | 0.40 | 0.16 | ≤ 1 |
| skew_q_ps | 0.22 | 0.41 | 0.16 | ≤ 1 |
| duty_i_pct | 49.999 | 49.977 | 50.079 | 50 ± 0.1 |
| duty_q_pct | 50.002 | 50.046 | 50.029 | 50 ± 0.1 |
| vmid_ripple_mv | 0 (< 1 nV) | 0 | 0 | ≤ 0.1 |
| ref_power_mw | 0.435 | 0.322 | 0.703 | 0.8 |

rl − ri = 514.5 ps at tt (T/8 = 500 ps). Settling: the crossings of cycles 10 and 11 agree
within 0.07 ps at all three corners. Wires doubled (cwire = 0.3 fF, tt, through
`common.dev_env('tt', name='refpath_w2', extra={'cwire': '0.3e-15'})` and `refpath.main`):
iq_error −0.07 ps, skew 0.23 ps, duty 50.003/50.006 %, power 0.435 mW. The bench's supplies are ideal, so VMID ripple shows
only coupling through the cells: none, since the termination returns to vss (DR-1).

`python3 scripts/quadlock.py deck benches/bias_start.sp --corner <c>`:

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| start_ok (10 ps, 1 ns, 1 us ramps) | 1 | 1 | 1 | 1 |
| ibias_ua (2-fin mirror, Vds = vdd/2) | 10.03 | 9.59 | 12.46 | 10 |
| ibias015_ua (Vds = 0.15 V) | 8.88 | 8.38 | 10.97 | 10 |
| bias_power_mw | 0.123 | 0.093 | 0.191 | 0.1 |

Also at tt, 0 °C and 100 °C (`... --corner tt --temp 0|100`): start_ok 1 and 1, ibias_ua 9.20 and
12.53, bias_power_mw 0.114 and 0.150.

Of the 0.123 mW at tt, the VMID driver takes 0.098 mW and the constant-gm core with start-up
0.025 mW. VMID: 0.3525 V at tt (0.503 vdd), 0.3429 V at ss (0.516 vdd), 0.3670 V at ff
(0.499 vdd); its output resistance 263 ohm (tt), 391 ohm (ss), 179 ohm (ff); ±70 uA moves it
∓18 mV at tt. en = 0: 3.4 nW, vbn = vbias = 0, vbp = vdd; en 0 → 1 with the supply up: vbn at
0.33 V 33 ns later (scratch runs, not benches).

Noise (scratch .noise at the self-biased operating point, I and Q paths, 10 kHz to 200 GHz,
referred to the buffer input by the 250 MHz gain, stage 3 set back to its trip point for the
small-signal chain): 0.215 mV rms with ref_ppf and the 50 ohm source, about 0.20 mV of it the
buffer (budget 0.3 mV). Not a bench figure; not run at ss or ff.

## Design failures (cause and fix)

- **ppl from ppi and ppq through two resistors moved I and Q.** Cause: the resistors to ppl load
  ppi with a current in phase with ppq and vice versa; the I/Q angle closes by R/(2 R_l) rad
  (R_l = 20 R: 1.4°, 16 ps). Fix: ppi + ppq = ref exactly, so ppl = ref/2 from two equal
  resistors across the pin, R_l = 2R/(2+x) with x = C_buf/C so that ppl keeps midway under its
  buffer's load. The behavioural stand-in (spice/behav/ref_ppf.sp) still has the 20 k pair.
- **Duty 49.55 % and I ≠ Q on the first run.** Cause: the sine switched on at full amplitude
  leaves an offset on each coupling capacitor that decays with Rf·Cf (40 ns at first): still
  present after 10 cycles, different for I and Q. Fix: the bench raises the amplitude over 4
  cycles (raised cosine); Rf·Cf cut to 10 ns (16 MHz corner, 3.6° lead common to all phases).
  Cycles 10 and 12 then agree within 0.04 ps.
- **Duty 49.89 % after settling.** Cause: the linear stage's loop gain is only ~7 at 250 MHz;
  its second harmonic (0.3 %) makes x1 cross its mean 3.5 ps early/late (high time short by
  ~4.4 ps at the output). Fix: stage 3 at 5N:6P instead of 4:6, trip a few mV low (49.999 % at
  tt). The trim is for the nominal amplitude: the error grows with the input amplitude (ff).
- **Input-referred noise 0.42 mV.** Cause: with 200 fF caps, Rf's noise (kT/Cf) and the
  first stage's wideband noise at x1, plus a 2N/3P stage 2 whose own noise was as large.
  Fix: Cc = Cf = 400 fF with a 32N/48P first stage (same bandwidth), stage 2 8N/12P and stage
  3 at 5/6: 0.215 mV. The ppf's C went to 800 fF (R 795.8 ohm) to keep x = C_buf/C = 0.5.
- **out/outb skew +0.50/−0.84 ps.** Cause: the 2N/2P pass gate passes a rising edge slower
  than a falling one. Fix: 1N/3P pass gate: 0.22 ps at tt.
- **ff run stopped, "timestep too small" (node ref) at 22.6 ns with a 2 ps maximum step.**
  Cause not isolated (at an out/outb transition; tt and ss ran). Fix: 1 ps maximum step, ff
  completes (run time about 80 s instead of 40 s).
- **Bias start-up runs began from the running state.** Cause: ngspice's transient operating
  point uses the source's dc value (full supply), and `uic` kept the previous operating point.
  Fix: the deck sets the supply's dc value to 0 for the ramp runs; with the start-up
  transistor NSi removed the bench gives start_ok = 0 (scratch check).
- **VMID from a 2 x 100 kohm divider had 50 kohm behind it.** Cause: the loop filter returns the
  OTA current through its 2.8 kohm to VMID (docs/design-notes.md: VMID followed VCTRL). Fix: a
  self-biased 24N/36P inverter (263 ohm, class AB), at 0.098 mW: the bias line then reads
  0.123 mW against 0.1 mW. A 16N/24P inverter would meet 0.1 mW at ~390 ohm.
- **Q led I.** Cause: the first cut followed the first table (RC low-pass as I). docs/cells.md
  now has the CR high-pass as ppi; the cell follows it and REF_Q is the Q buffer's out.

## Open

- I/Q error at ss and ff (+2.9 / −3.2 ps): the RC-CR keeps 90° at any RC, but the amplitudes
  part as ω·R·C (×1.44 at ss, ×0.64 at ff), and the buffer's delay depends on the input
  amplitude (scratch run with one buffer at 0.111, 0.174 and 0.250 V: rising-edge delay 173.4,
  169.6, 167.6 ps). Needs a buffer whose delay depends less on slope, or less amplitude spread.
- Duty at ff 50.079 % (limit 50.1): the stage-3 trim does not follow the amplitude.
- ref_power at ff 0.70 mW (budget 0.8): the first stage's 32N/48P at its trip point.
- Not run: mismatch (DELVTRAND); refpath at temperatures other than each corner's; wire
  doubling at ss and ff.
