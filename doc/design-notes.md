# meiri-quadlock: design notes

Each design failure met while building the PLL, with its cause and its fix, in the order met.
Figures name the command that produced them.

## Behavioural loop (spice/behav/)

The behavioural stand-ins have the transistor cells' names and ports: B-source slicers and
transconductors, ideal switched capacitors, XSPICE flip-flops, latches and counters with every
delay set, and the real logic through d_cosim. The loop closes on them at tt, N = 32:
`QLK_VCO=... python3 scripts/quadlock.py loop --behav --corner tt --ndiv 32` (the vco parent
then being the stand-in's).

- **Ring did not start, singular matrix.** Cause: with `en` = 0 the stand-in's inverters carry no
  current, so its nodes floated at the operating point and the first band sweep started some
  bands in a small-signal mode (frequencies of 45 to 550 GHz in the table). Fix: weak pulls park
  the nodes at 0/1/0 while disabled, the state the real ring's NAND stage parks in.
- **Detector had almost no gain.** Cause: the RC low-pass output lags the CR high-pass output
  by 90 deg, and the first wiring took the low-pass output as I, so REF_Q led REF_I while DIV_Q
  lags DIV_I; the two xor waveforms then never match. Fix: I is the high-pass output, Q the
  low-pass output (doc/cells.md, Detector phases); `pll_analog` wires the buffers so.
- **Loop slipped cycles from the preset.** Cause: the preset fine code was interpolated linearly
  in frequency between fine 0 and 255; f goes as 1/C, so the code was 1.6 % off, beyond the
  analog path's range (±1.9 % at best, less when the proportional path saturates). Fix:
  interpolate in 1/f, which is linear in the bank's capacitance.
- **VMID followed VCTRL.** Cause: the loop filter's resistor returns the OTA's current to VMID,
  and a VMID made by a 100 kohm divider with 1 pF moved 25 mV during acquisition, taking the
  comparator's threshold with it. Fix in the stand-in: 20 pF on VMID; the transistor design
  needs VMID's source impedance far below the loop filter's resistor (see the loop filter).


- **Loop limit-cycled with the first OTA.** Cause: the first-cut OTA (weak-inversion pair) was
  linear over ±20 mV only and gave ±14 uA, ±38 mV on VCTRL: ±0.5 % of frequency. From a
  quarter-cycle offset the proportional path slewed, the acquiring gear walked the fine code
  meanwhile, and the phase swung ±700 ps (behavioural loop with the OTA stand-in set to the
  measured cell). Fix: the OTA with a degenerated pair (below: 'OTA with a wide linear range'),
  linear over ±0.23 V, ±85 uA full scale; the stand-in follows it (imax 55 uA).
- **VMID pulled by the loop filter.** Cause: the filter's resistor to VMID carries the OTA's
  current, and the bias's first VMID was a 2 × 100 kohm divider (50 kohm). Fix: R_lf is made as
  5.6 kohm to each rail (Thevenin 2.8 kohm at vdd/2, 62 uA), so the OTA's current returns to the
  rails; VMID became a self-biased inverter driver (263 ohm at tt) for the comparator and the
  detector's common mode.
  (superseded: see Corners, mismatch and wire loads)

## Swapping the cells into the loop

Each step ran the behavioural loop at tt, N = 32, with the named cells in transistors and the
others as stand-ins, from the loop bench's preset state, with the logic co-simulated:
`QLK_VCO=<the stand-ins' vco parent> python3 scripts/quadlock.py loop swap=<cells> --behav --corner tt --ndiv 32`.
Figures are from the last 32 of the run's reference cycles.

| step | cells in transistors | locked | phase error (ps) | spurs f, 2f, 4f (dBc) | power (mW) |
|---|---|---|---|---|---|
| 1 | ref_ppf | yes | 3.9 | −57.2, −54.0, −61.1 | 0.05 |
| 2 | + ref_buf | yes | 0.06 | −59.5, −53.5, −66.4 | 0.48 |
| 3 | + bias_cgm | yes | 2.4 | −68.3, −55.6, −61.0 | 0.60 |
| 4 | + qspd | yes | 2.9 | −67.9, −54.2, −61.2 | 0.61 |
| 5 | + ota (wide range) | yes | 3.3 | −67.3, −54.3, −61.4 | 0.71 |
| 6 | + loop_filter | yes | 3.3 | −67.2, −54.3, −61.4 | 0.71 |
| 7 | + cmp_sa | after the fix below | 2.7 | −58.6, −56.2, −57.9 | 0.72 |
| 8 | 7 + div2_iq | yes | 1.6 | −48.2, −56.1, −58.9 | 0.72 |
| 9 | 7 + div78_tspc | after the fix below | 6.5 | −59.3, −53.0, −55.6 | 0.72 |
| 10 | 7 + div2_tspc | stand-in failure below; swapped with the transistor vco | | | |
| 11 | all fourteen cells (`python3 scripts/quadlock.py loop --corner tt --ndiv 32`) | yes | 11.8 | −67.5, −73.0, −71.3 | 1.39 |

Steps 1 to 6 started from the operating point with two reset cycles, and measured 2 settle +
64 + 32 cycles from step 3 on; steps 7 to 11 start from a supply ramp with six reset cycles.
Powers are of the transistor cells only (the stand-ins draw nothing from vdd).

- **Step 7: no operating point with the comparator.** Cause: at t = 0 the reference is at its
  zero crossing, so every ref_buf sits at its trip point and drives the comparator's clock and
  auto-zero lines at mid-supply; with the StrongARM and its switches half on, gmin and source
  stepping both failed (NaN on every node). The comparator alone at the same levels converges.
  Fix: the loop deck (and the vco sweep) start from zero with the supply ramped in 100 ps (uic),
  and reset is held six reference cycles so the buffers' AC coupling settles first.
- **Step 9: the transistor divide-by-7/8 counted by 2.67.** Cause: the logic drove div_en = 1
  during reset as well, so the dividers never took their standby preset, and from the supply
  ramp the Johnson counter started in its unused cycle, which does not correct itself. Fix:
  `quadlock_ctrl` gates the ring and the dividers and parks VCTRL while in reset (the running
  values from the first edge after it); the logic bench checks the reset values.
- **Step 10: the stand-in out_buf could not drive the transistor div2_tspc.** Cause: the
  stand-in's ideal B-source output node met the TSPC input's gate charge with no resistance of
  its own; the vco sweep stopped with 'timestep too small' on that node. Fix: none on the
  stand-in; div2_tspc was swapped together with the transistor vco (step 11), which is how the
  ring bench runs it.
- **Step 11: the phase wanders ±20 ps in lock.** Seen in the whole transistor loop: after
  acquisition the phase error moves slowly between about −20 and +21 ps with the fine code
  stepping by one or two LSB (0.11 % a step on this band, ±9 mV on VCTRL). The 32-cycle window's
  mean was 11.8 ps in that run (2.5 ps step, ring codes from the ideal-bias ring bench). In the
  sign-off run at commit 9fb6fae (2 ps step, codes from bias_cgm's vbn; plot
  `doc/plots/lock_transient.png`) it is the same picture: from 120 ns on, −25.1 to +26.4 ps,
  VCTRL − VMID −17 to +15 mV, fine codes 174 to 179, window mean 16.05 ps. Read from that
  run's waveform (VCTRL − VMID 0.2 ns before each REF_I edge, the comparator's decision and the
  fine code 0.3 ns after it, from 100 ns on; the gear line was not written): the decisions
  follow the sign of VCTRL − VMID (92 % agree; the others lie within 4.3 mV of zero), in runs
  of 9, 40 and 26 cycles of one sign. In the 40-cycle run (VCTRL − VMID −16 to −4 mV, about
  2 LSB of the fine bank) the code climbs 174 → 177 in about 32 cycles, then 177 → 179 in a few
  cycles, overshoots, and after the reversal stays at 179 for about 16 cycles. That is what the
  two gears of `qlk_integ` would do in a limit cycle: the locked gear corrects 1/16 LSB a cycle,
  so a 2 LSB error takes the RUN_UNLOCK = 32 same-sign decisions that make it fall back to the
  acquiring gear, whose ±1 LSB steps and 16-cycle hold after a reversal overshoot by about 2 LSB
  again. Not proven (the gear line is not in the waveform) and not fixed: RUN_UNLOCK is the
  project's own rule, not the architecture's (section 4 gives the locked gear 1/16 LSB a cycle
  and a static error of at most 1 ps); the next change to try is a fallback count well above
  the acquiring gear's overshoot (2 LSB = 32 decisions), checked in the logic bench and the
  loop at every corner. Open.
- **The loop at ss and ff, read from the sign-off run at commit 9fb6fae.** The waveforms of
  ss (N = 28, 32) and ff, N = 28 were plotted once outside the project (phase error at each
  REF_I edge, VCTRL and VMID, fine code, divider period). ss, N = 32 rings instead of settling:
  after 60 ns the phase error swings −532 to +445 ps with a period of about 400 ns, VCTRL swings
  169 to 486 mV around VMID at 343 mV and flattens at its top, and the fine code moves only 77 to
  88. ss, N = 28 is the same swing (window: VCTRL 412 to 462 mV, phase +147 to +373 ps). First
  reading, not analysed further: at ss the fine LSB (0.19 %) is 1.7 times tt's and Kvco
  (0.52 GHz/V) half, so the integral path's steps are large against the proportional path.
  ff, N = 28 pulls in by about 180 ns, then settles slowly: in the window VCTRL still climbs
  from 333 to 370 mV toward VMID (367 mV) on the locked gear's 1/16 LSB a cycle, and the 29.5 ps
  figure is that tail. ff, N = 32 is settled (window −1 to +3 ps). tt, N = 28 also still swings
  in its window (−28 to +85 ps, VCTRL 335 to 415 mV), so its 2.79 ps is the mean of a moving
  phase, not a settled error: the loop bench's lock test (divider period within 1 % and error
  within 500 ps in the window) accepts a loop that still rings. Open: a settling test for the
  bench, and the integral path's step against Kvco at ss.
- **The loop deck had no sampler load.** Cause: the stand-in out_buf carried the 20 fF inside,
  the transistor out_buf leaves it to the user. Fix: the loop deck puts the 20 fF on clk_out,
  and the stand-in no longer carries it.
- **The ff loop decks stopped with 'timestep too small'.** At a 2.5 ps maximum step both ff
  decks of the sign-off run at commit 36ed580 stopped, N = 28 at 20.26 ns (still in reset, the
  ring and dividers gated) and N = 32 at 40.17 ns, with the step cut to its floor (3.1e-24 s,
  'cause unrecorded'). The N = 28 deck run again to 21 ns with every node written showed the
  stop on a rising edge of rl (ref_buf xbl's output, the comparator's clock), which moved 0.33 V
  in the last accepted 2.5 ps step while the comparator's internal nodes were kicked about
  35 mV above vdd; the logic's clock (refck) and its inputs were steady there, so the
  co-simulation bridges are not the cause, and no device was named. Cause inside ngspice's step
  control not isolated further. Fix: the loop deck's maximum step is 2 ps (62 steps an 8 GHz
  cycle, kit-notes asks about 50): both ff decks, run alone from the same files, then passed
  those points (run folders /tmp/ffv/p2_28 and p2_32, outside the project), and the loop runs
  of every corner now use it.



## Reference path and bias: design notes (ref_ppf, ref_buf, bias_cgm)

First cut on transistors, designed at tt (0.7 V, 25 °C), then run once at ss and ff.

### Cells

| cell | ports after `vdd vss` | devices | what sets the sizes |
|---|---|---|---|
| ref_ppf | `ref ppi ppq ppl` | 0 transistors; Rterm 55.8 ohm, R 795.8 ohm and C 800 fF twice, 2 x 636.6 ohm | CR high-pass → `ppi`, RC low-pass → `ppq` (Q lags I by exactly 90° at any RC, for any load equal on both); `ppl` = ref/2 = (ppi+ppq)/2; the pin sees 49.7 − j3.5 ohm at 250 MHz with the three buffers |
| ref_buf | `in out outb` | 24 transistors; Cc = Cf = 400 fF, Rf = 25 kohm | linear stage gain −Cc/Cf = −1 (x1 ±0.16 V, stays linear), 32N/48P for loop gain ~7 at 250 MHz and noise; squaring 8/12, 5/6, 4/6; complement: two inverters vs. pass gate (1N/3P) + inverter, two 1-fin cross-coupled pairs |
| bias_cgm | `en vbn vbp vbias vmid` | 23 transistors; Rs 7.1 kohm, Rsu 400 kohm, 3 x 200 fF, 1 pF | constant-gm core N1 (2 fins) / N2 (8 fins, K = 4) / Rs, 1:1 PMOS mirror; vbias from its own 2-fin diode; start-up (Rsu, NSd, NSi); power-down clamps; VMID from a self-biased 24N/36P inverter with 1 pF |

### Figures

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

### Design failures (cause and fix)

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
  OTA current through its 2.8 kohm to VMID (doc/design-notes.md: VMID followed VCTRL). Fix: a
  self-biased 24N/36P inverter (263 ohm, class AB), at 0.098 mW: the bias line then reads
  0.123 mW against 0.1 mW. A 16N/24P inverter would meet 0.1 mW at ~390 ohm.
- **Q led I.** Cause: the first cut followed the first table (RC low-pass as I). doc/cells.md
  now has the CR high-pass as ppi; the cell follows it and REF_Q is the Q buffer's out.

### Open

- I/Q error at ss and ff (+2.9 / −3.2 ps): the RC-CR keeps 90° at any RC, but the amplitudes
  part as ω·R·C (×1.44 at ss, ×0.64 at ff), and the buffer's delay depends on the input
  amplitude (scratch run with one buffer at 0.111, 0.174 and 0.250 V: rising-edge delay 173.4,
  169.6, 167.6 ps). Needs a buffer whose delay depends less on slope, or less amplitude spread.
- Duty at ff 50.079 % (limit 50.1): the stage-3 trim does not follow the amplitude.
- ref_power at ff 0.70 mW (budget 0.8): the first stage's 32N/48P at its trip point.
- Not run: mismatch (DELVTRAND); refpath at temperatures other than each corner's; wire
  doubling at ss and ff.


## Detector: qspd, ota, loop_filter (first cut)

Proportional path on transistors: `spice/qspd.sp`, `spice/ota.sp`, `spice/loop_filter.sp`, and
the bench `scripts/qlk/detector.py` (`python3 scripts/quadlock.py detector --corner tt`).

### Cells

| cell | ports after `vdd vss` | devices | what sets it |
|---|---|---|---|
| qspd | `refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn` | 14 | 20 uA tails (4 fins, 2x the 2-fin references), PMOS switches 10 fins at both levels, NMOS 8 fins (first level) and 2 (second), R_L 32k to vmid, C_D 10 fF |
| ota | `inp inn en gsel vbias out` | 24 | first cut: 32-fin NMOS pair on a 2-fin vbias tail (10 uA), B = 1.6. Replaced by the degenerated OTA of the section "OTA with a wide linear range" |
| loop_filter | `in park vmid vctrl` | 4 | R_lf 2.8k to vmid, C_lf 1.58 pF to vss, 100 ohm from `in`, 4-fin transmission gate and its inverter |

(superseded: see Corners, mismatch and wire loads)

42 transistors for the proportional path. The ports are those of `doc/cells.md`.

- qspd: the PMOS path steers its tail by REF_I xor DIV_Q, the NMOS path by REF_Q xor DIV_I. The
  NMOS path has DIV_I at the first level (next to the tail) and REF_Q at the second. The PMOS path
  has REF_I first and DIV_Q second (see F6). outp rises when DIV lags.
  Ideally Kpd = 4·I·R_L/π = 0.77 V/rad. The tails' output resistance shunts R_L, so 0.63 V/rad is
  measured.
- ota (first cut; the present cell is in the section "OTA with a wide linear range"): a
  symmetrical (current-mirror) OTA. Stage 1 is the pair with its diode loads; stage 2 is
  the mirrored output units. Current flows into `out` when inp > inn.
  - gsel = 0 switches off the 8th unit on each side.
  - en = 0 opens all the units' series switches, so `out` is high impedance. The first stage
    stays biased and draws 14 uW until bias_cgm removes vbias.
  - Full scale is about ±14 uA, which is ±38 mV on VCTRL. gm stays within 10 % of its centre
    value only for |inp − inn| < 20 mV, which is ±32 mrad (±20 ps) of phase.
- loop_filter: pole 1/(2π·2.8k·1.58p) = 36 MHz. The park gate's on-resistance is about 2 kohm.
  (superseded: see Corners, mismatch and wire loads)

### Figures (ideal pulses, ideal mirrors, ideal VMID; first-cut OTA)

Command for each column: `python3 scripts/quadlock.py detector --corner <tt|ss|ff>`. Each run takes
about 40 s. All three runs use the files as they are now.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| kpd_v_per_rad | 0.625 | 0.646 | 0.527 | (split of 0.4) |
| kpdg_v_per_rad | 0.400 | 0.389 | 0.310 | ≈ 0.4 |
| g_ratio_n28 | 0.8773 | 0.8774 | 0.8774 | 0.875 |
| balance_ps | 0.24 | 0.34 | 0.31 | 0 |
| shift_refi / refib | 0.157 / 0.157 | 0.156 / 0.156 | 0.145 / 0.145 | |
| shift_refq / refqb | 0.211 / 0.211 | 0.235 / 0.235 | 0.186 / 0.186 | |
| shift_divi / divib | −0.166 / −0.166 | −0.173 / −0.173 | −0.150 / −0.150 | |
| shift_divq / divqb | −0.177 / −0.177 | −0.192 / −0.192 | −0.153 / −0.153 | |
| ripple_2f_db | −53.5 | −49.5 | −59.5 | ≤ −30 |
| ripple_4f_mv | 0.0014 | 0.0009 | 0.0038 | ≤ 4 (VCTRL) |
| lf_pole_mhz | 36.7 | 25.5 | 57.3 | ≈ 36, ≥ 2 K at ss |
| ota_offset_mv | −0.76 | −0.03 | −0.45 | small |
| det_power_mw | 0.028 | 0.026 | 0.030 | 0.3 (qspd 0.1 + ota 0.2) |

At tt the bench's stderr also reports the following (ss and ff in brackets):
- VCTRL 2 f_ref ripple is 31 uV (29, 24 uV), which is −90 dBc at Kvco = 1 GHz/V.
- qspd power is 0.0133 mW and OTA power is 0.0145 mW.
- Linearity at −20 and +20 ps is 1.01 and 0.96 of the small-signal line at the qspd. At VCTRL it
  is 0.88 and 0.93 (ff 0.86 and 0.88).
- With en = 0 and the OTA driven to full scale, VCTRL moves by 0.36 uV. At ss it moves by 30 uV,
  which is 9 nA of leakage.
- Parked with the OTA at full scale (the OTA is normally off when parked), VCTRL − VMID is 16 mV
  against 38 mV unparked, so the park gate is about 2 kohm.

How the figures are taken:
- ripple_2f_db is taken at the OTA input, the qspd's differential output. The one-path reference
  swings ±0.6 V there. That clips the OTA, so a ratio taken at VCTRL would mean nothing (F5).
- The shifts are taken at δ = 0 from the qspd's mean output, divided by the local Kpd.
- The shifts of the eight edges do not add to zero. A single complement that is late makes
  both-on and both-off intervals in a steering pair, and the two kinds do not act alike. Moving all
  eight together is a pure time shift.

### Design failures (cause and fix)

- **F1: device names.** PMOS devices named `P...` made ngspice stop ("Unable to find definition of
  model"). Cause: ngspice reads P as another element type. Fix: every device starts with N
  (`NP...` for PMOS), as `doc/cells.md` asks.
- **F2: OTA systematic offset, 4.2 mV.** Cause: DIBL in the flip mirror. NPf sat at Vsd 0.46 V
  against its diode's 0.24 V, so the sinking side copied 14 % too much. Fix: the cascode NPc, with
  its gate on the NMOS diode node.
  - A 5-fin NPc gave −2.0 mV. A 20-fin NPc in weak inversion puts NPf at Vsd 0.23 V and gives
    −0.76 mV.
  - The diodes went from 8 fins to 5 (B = 1.6), so their Vsg (0.26 V) is closer to the units'
    Vds (0.33 V).
- **F3: qspd tails starved and mismatched.** The first cut had 40 uA tails and 4-fin switches.
  - Cause: the PMOS tail sat at Vsd 0.157 V. The tails copied 32.8 and 36 uA, and their
    difference (ΔI·R_L) put a ±44 mV 2 f_ref square on the qspd output. That compressed the OTA:
    Kpd·G was 0.17 and the balance point was off by 3 ps.
  - Fix: 20 uA tails and R_L 32k, which keep the same Kpd. The switches are 10 fins (PMOS) and
    3 fins (NMOS): that split of the 0.35 V makes the tails copy within 0.03 % with the outputs on
    VMID.
  - ripple_2f_db went to −31 dB after the current change and to −41 dB after the switch sizing.
- **F4: the one-path reference shorted the outputs.** Cause: holding all four NMOS switches on
  (to make the NMOS path a static I/2 sink) joins outp to outn through ma and mb. The reference
  ripple came out ±38 mV instead of about ±0.5 V. Fix: hold DIV_I low. The NMOS path then follows REF_Q
  alone: a 50 % square at f_ref, with no 2 f_ref term and the same mean current into each output.
- **F5: the 2 f_ref ratio at VCTRL was meaningless.** Cause: one path alone drives the OTA far
  past its ±20 mV linear range, so at VCTRL its ripple is clipped (−8.8 dB was reported while the
  qspd output showed −31 dB). Fix: the ratio is taken at the OTA input, which the block rows of the architecture allow.
  The ripple at VCTRL is printed on stderr.
- **F6: balance 5.2 ps with REF at the first level in both paths.** Cause: a first-level (tail-side)
  edge acts a few ps later than a second-level one. With REF first in both paths, that lag moves
  the balance point. Fix: the NMOS path takes DIV_I at the first level and REF_Q at the second, so
  the two lags cancel. The balance point went to 1.2 ps, and to 2.1 ps after the switch resizing
  of F3.
- **F7: bench measures.** Two bench measures failed until fixed:
  - `.meas ... par('v(a)-v(b)')` failed under `.save`, because the hidden par nodes are not
    saved. Fix: E and B sources make named nodes.
  - A dc/ac-only `.control` run prints no "Total analysis time", so `run_ngspice` treated it as
    unfinished. Fix: `rusage` at the end of the control block.
- **F8: balance 2.1 ps after F3.** Cause: F3's smaller NMOS switches (3 fins) left less charge at
  ma and mb. The NMOS path's first-level lag fell below the PMOS path's, and the two lags no longer
  cancelled. Trial runs showed about 2 ps per fF on ma and mb. Fix: NMOS first level 8 fins,
  second level 2 fins. The extra first-level charge matches the lags, and the smaller second level
  keeps the tails equal (cm −0.4 mV). The balance point went to 0.24 ps. ripple_2f_db went from
  −41 to −53 dB, and the qspd's linearity at ±20 ps went from 1.10/0.86 to 1.01/0.96.
  - The balance point now depends on the wire load of ma, mb, na and nb. With wires ×2 at tt it
    moves to −0.05 ps (open item 5).

### Open (first cut; budgets later)

1. **Mismatch offset of the OTA dominates the static phase error.** This was a scratch run, not a
   project bench: OTA + filter DC at tt, with DELVTRAND drawn at 20 mV·sqrt(2/nfin), 20 fixed seeds.
   - The input-referred σ is 22 mV: pair 7.2, diodes 11.4, flip mirror 12.3, sourcing units 6.7,
     sinking units 7.0.
   - At Kpd = 0.63 V/rad that is about 22 ps σ of static phase error, against 6 ps 3σ for QSPD and
     OTA together.
   - Scaling every OTA device ×4 in fins (pair 64) gives σ 14 mV, but the systematic offset
     becomes +1.8 mV. This was tried and not kept.
   - The budget needs σ ≲ 2 mV at this Kpd, and upsizing cannot reach that. There are two ways out:
     - Raise Kpd several-fold. This costs qspd linear range and common-mode shift (item 2).
     - Take the OTA out of the static error. If the comparator compared outp with outn instead of
       VCTRL with VMID, the integral path would null the qspd output. The OTA's offset would then
       only move VCTRL by G·Vos, which the fine code absorbs. Each comparator mV would be
       0.64/Kpd = 1.0 ps, and the qspd's ripple at the sampling instant has to be filtered (0.65 mV
       of 2 f_ref at balance nominally, far more with tail mismatch unless item 2 is taken). This changes the architecture and is open (doc/design_review.rst, DR-3).
2. **Mismatch in the qspd tails breaks the 2 f_ref cancellation, and a CMFB restores it.** Scratch
   runs at tt, δ = 0, DELVTRAND on the qspd's devices only, seeds 1..20:
   - As built (R_L to vmid), each 4-fin tail copies with about 20 % σ. The tails' difference runs
     into R_L:
     - the output common mode moves σ 62 mV, 103 mV at most, which starves the OTA's tail at
       low CM;
     - the 2 f_ref at the OTA input averages 77 mV, up to 160 mV (ripple_2f_db −6 dB in the worst
       seed, against −53 dB nominal);
     - VCTRL 2 f_ref reaches 3.8 mV (−48 dBc);
     - the qspd's own balance moves σ 2.2 mV/Kpd ≈ 2.2 ps.
   - Proposed CMFB, which was not put into `spice/qspd.sp` because `doc/cells.md` says "vmid sets
     the outputs' common mode through the load resistors":
     - R_L from outp and from outn to an inner node `cm`;
     - an NMOS pair (16 fins each, 5 uA tail from vbn) compares cm with vmid, with a PMOS mirror
       load (2 fins);
     - its output `g` (Cc 500 fF to vss) drives an auxiliary 4-fin NMOS tail beside a 2-fin vbn
       tail.
   - With no DC path from the outputs but the tails, KCL forces the two path currents equal
     whatever the mismatch, and the CMFB only places the common mode. Same seeds:
     - CM σ 18 mV, 35 mV at most;
     - 2 f_ref at the OTA input 0.25 mV on average, 0.69 mV at most (−53 dB worst seed);
     - VCTRL 2 f_ref 33 uV at most;
     - balance σ 1.2 mV, about 1.2 ps.
   - Nominal tt figures with it: kpd 0.624, kpdg 0.397, balance 0.24 ps, ripple_2f −67.7 dB,
     power 0.031 mW. An earlier run with the F3 sizes gave −40.3 dB at ss and −41.7 dB at ff;
     ss and ff were not rerun with the final sizes.
   - A 4 uA step into outp settles the CMFB in about 10 ns, with one overshoot (F3 sizes).
   - Cost: 6 devices, 5 uA, 500 fF.
   - Caveat for the planted fault "one QSPD path off": the auxiliary tail takes over a removed NMOS
     tail, so the fault has to remove the PMOS path or its switches.
   - The netlist lines (they replace the two RL lines, and Ntn becomes nfin=2):

         RLp  outp cm {32k*rscale}
         RLn  outn cm {32k*rscale}
         Nc1  da cm tc vss nmos_lvt nfin=16
         Nc2  g vmid tc vss nmos_lvt nfin=16
         Nct  tc vbn vss vss nmos_lvt nfin=1
         NPc1 da da vdd vdd pmos_lvt nfin=2
         NPc2 g da vdd vdd pmos_lvt nfin=2
         Nax  sn g vss vss nmos_lvt nfin=4
         Cc   g vss {500f*cscale}
         (Cw_ on cm, tc, da, g)

3. The proportional path is linear only within about ±20 ps of phase error. VCTRL full scale is
   ±38 mV, about ±0.5 % of 8 GHz at 1 GHz/V. The integral path has to carry all frequency error
   beyond that. The loop model needs the measured gain curve (stderr, ±20 ps points), not a line.
4. K spread in this bench: Kpd·G is 0.31 at ff, −23 %, because R_L and R_lf both scale by 0.8.
   The bias here is ideal 10 uA mirrors, so the real spread depends on bias_cgm's I(R, T), and
   DR-5's tracking is still unmeasured.
5. The balance point is 0.24 to 0.34 ps (systematic, ideal edges). It is set by charge on the
   internal nodes (F8).
   - Wires ×2: a scratch run at tt with the header's cwire at 0.3 fF, the same as
     `--at cwire=0.3e-15`, gives balance −0.05 ps and ripple_2f_db −53.9 dB. The other figures
     are unchanged to three digits.
   - ss and ff were not run with doubled wires.
6. Not run:
   - .noise of the qspd and OTA (the jitter budget line of 0.3 ps);
   - wires ×2 at ss and ff;
   - a transient of en or gsel toggling (only DC checks of en and park);
   - the detector in the closed loop.

### OTA with a wide linear range

The closed behavioural loop showed that the first-cut OTA was too narrow. It is linear only for
|inp − inn| < 20 mV (±32 mrad) and its full scale is ±14 uA, which is ±38 mV on VCTRL, ±0.5 % of
frequency. From a quarter-cycle phase offset the proportional path slewed, the integral path's
acquiring gear overshot, and the loop limit-cycled with ±700 ps of phase. The architecture plans
an analog range of about ±0.15 V on VCTRL. `spice/ota.sp` is now a degenerated current-mirror OTA.
Ports, polarity, `en` and `gsel` are as before. The loop filter is the present one: 5.6 kohm to
each rail (2.8 kohm at vdd/2) with 1.58 pF.

#### Cell (24 transistors, 1 resistor)

| group | devices | why |
|---|---|---|
| input pair N1, N2 | 128 fins each | 26 uA each in weak inversion (Vgs 0.21 V). This keeps the sources 0.14 V up at the 0.35 V input common mode, and 2/gm1 = 2.2 kohm |
| Rdeg | 15.4k·rscale between the sources | 7 × 2/gm1, so G is mostly R_lf/Rdeg, and both scale with rscale |
| tails Nta, Ntb | 6 fins each from `vbias` (3 × the 2-fin reference) | two tails, so Rdeg carries no quiescent current and takes no headroom |
| diode loads NP1, NP2 | 8 fins | B = 16/8 = 2. Vsg 0.33 V leaves N1 0.1 V of Vds at +0.2 V input |
| flip NPf, Nf | 8 fins, 4 fins | Nf at 6.6 uA a fin sits at Vgs 0.36 V, near vdd/2 (see offset) |
| sourcing units | 2 fins a unit: 14 + 2 | 8 equal units |
| sinking units | 1 fin a unit: 7 + 1 | 8 equal units |
| series switches | PMOS 28 + 4, NMOS 28 + 4 | 2× and 4× the unit fins: 30 mV and 20 mV of drop at balance |
| 8th-unit gate steering | 4 minimum devices, two transmission gates | gsel (F10) |
| en and gsel inverters | 4 minimum devices | static lines |

(superseded: see Corners, mismatch and wire loads)

- i(out) = B·(I1 − I2), where I1 − I2 = (v(inp) − v(inn)) / (1/gm1 + Rdeg/2).
  - The tails sit at Vds 0.14 V, near their knee. At tt they carry 26 uA each, not the 30 uA
    they carry in saturation.
  - Each tail's output conductance (42 uS) shunts Rdeg/2 by about a quarter. This makes the gm a
    few % higher around ±0.15 V (the tail on the low side gives up current). Beyond that the
    low side cutting off takes over.
- Headroom sets the topology. At +0.25 V differential the low input is at 0.225 V, and the
  source under it is at 0.06 V. A single tail under a split Rdeg would add the drop of I·Rdeg/4
  there.
- gsel = 0 no longer switches a unit off. It moves the 8th sourcing unit's gate from d1 to d2,
  so that unit sources the copy of I2 that its sinking twin sinks. Seven of eight units then
  carry signal, and all eight still load `out` (F10).

#### Figures (detector bench, files as they are now)

Command for each column: `python3 scripts/quadlock.py detector --corner <tt|ss|ff>`. Each run took
about 35 s, one after another.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| kpd_v_per_rad | 0.623 | 0.643 | 0.526 | |
| kpdg_v_per_rad | 0.399 | 0.397 | 0.315 | ≈ 0.4 |
| g_ratio_n28 | 0.8713 | 0.8679 | 0.8731 | 0.875 |
| balance_ps | 0.24 | 0.34 | 0.31 | 0 |
| ripple_2f_db | −53.4 | −49.4 | −59.4 | ≤ −30 |
| ripple_4f_mv | 0.0014 | 0.0009 | 0.0039 | ≤ 4 |
| lf_pole_mhz | 40.0 | 28.6 | 61.9 | ≈ 36, ≥ 2 K at ss |
| ota_offset_mv | 0.31 | −5.33 | 5.47 | ≤ 1 at tt |
| det_power_mw | 0.105 | 0.097 | 0.115 | 0.3 (ota ≤ 0.2) |

The eight shift figures are the same as with the first-cut OTA to three digits. So are kpd and
balance at tt (0.623 against 0.625, 0.24 ps). The 128-fin pair's gate load does not disturb the
qspd.

On stderr (tt, with ss and ff in brackets):
- OTA + filter DC gain (G) is 0.640 (0.625, 0.598) at gsel = 1.
- R_lf seen from the OTA is 2.50 kohm (2.91, 2.02). The OTA's output resistance is about 22 kohm,
  which is why the pole is 40 MHz against 36.7 MHz with the first cut.
- OTA power is 0.092 mW (0.085, 0.101) and qspd power 0.013 mW.
- Linearity at ±20 ps to VCTRL is 1.028 and 0.950 at tt. At ss and ff the bench's ratios (0.75 and
  1.23; 1.34 and 0.62) are distorted by the OTA offset, because the ratio has no intercept.
  Measured from the d = 0 point, the ss values are 0.98 and 1.00.
- The "OTA at full scale" line drives only 0.1 V, which is no longer full scale for this OTA (see
  the scratch figures below). Its en = 0 check still holds: 1.4 uV at tt, 121 uV at ss, which is
  36 nA of leakage through the open switches at 100 °C.

#### Scratch figures (not a project bench)

These are from /tmp/ota2 decks. Each is a DC sweep of v(inp) − v(inn) about VMID with the ideal
10 uA vbias reference. One OTA has `out` held at VMID by a source, to give current and gm. A
second OTA drives the loop filter, to give VCTRL.

gm against input, as gm/gm(0), from the sweep's 5 mV steps:

| input (mV) | −300 | −250 | −200 | −150 | −100 | −50 | 0 | +50 | +100 | +150 | +200 | +250 | +300 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (gm0 256 uS) | 0.61 | 0.85 | 0.99 | 1.04 | 1.03 | 1.01 | 1 | 1.01 | 1.04 | 1.06 | 1.03 | 0.89 | 0.66 |
| ss (214 uS) | 0.63 | 0.82 | 0.95 | 1.00 | 1.01 | 1.00 | 1 | 1.01 | 1.03 | 1.03 | 0.99 | 0.87 | 0.67 |
| ff (297 uS) | 0.63 | 0.86 | 0.97 | 1.01 | 1.01 | 1.00 | 1 | 1.01 | 1.02 | 1.03 | 1.01 | 0.91 | 0.69 |

- Linear range (gm within 10 % of its centre value):
  - tt: −235 to +245 mV, which is ±0.38 rad or ±240 ps of phase at Kpd 0.623;
  - ss: −220 to +235 mV;
  - ff: −235 to +250 mV.
- Full scale, at an input of ±0.6 V (the qspd's largest swing), gsel = 1:

  | corner | current into VMID | VCTRL − VMID | gsel = 0 |
  |---|---|---|---|
  | tt | +89 / −86 uA | +195 / −197 mV | +178 / −175 mV |
  | ss | +78 / −72 uA | +185 / −187 mV | +171 / −166 mV |
  | ff | +102 / −101 uA | +191 / −195 mV | ±173 mV |

  All are ≥ ±55 uA and ≥ ±0.15 V on VCTRL. At 1 GHz/V, ±0.19 V is ±2.4 % of 8 GHz.
- With en = 0 at ±0.6 V input, the current into `out` is below 1 nA at tt and ff, and 38 nA at
  ss (VCTRL +0.13 mV).
- The output's quiescent current is 52 uA a side at tt.

#### Design failures (cause and fix)

- **F9: linear range 10 mV short with the first sizing.** The first sizing had a 64-fin pair,
  5-fin tails (25 uA) and Rdeg 15k. It gave −185 to +195 mV, G 0.64 and 1.57 mV of offset.
  - Cause: near ±0.2 V the low side's 1/gm grows against Rdeg/2, and its tail enters the knee.
  - Fix: 6-fin tails (30 uA) and a 128-fin pair. The pair sits deeper in weak inversion, so its
    sources are higher and 2/gm1 is smaller. Rdeg went to 15.4k. The range is now −235 to +245 mV.
  - With 4-fin tails (20 uA) and a 128- or 160-fin pair, the range fell to about ±150 mV.
- **F10: g_ratio_n28 0.887 with the 8th unit switched off.**
  - Cause: the OTA's output conductance (about 43 uS, from 52 uA of quiescent current at
    L = 21 nm) loads R_lf, so G = gm·R_lf/(1 + g_o·R_lf). Switching the 8th unit off also removes
    its g_o, so the ratio at VCTRL is 0.875·(1 + g_o·R)/(1 + 0.875·g_o·R).
  - Fix: steer the 8th sourcing unit's gate to d2 instead of opening its switches. The output
    conductance is then the same at both gsel settings. The ratio went to 0.871 (0.868 to 0.873
    over corners). Its remaining −0.4 % is the flip mirror's error, which the 8th unit no longer
    shares at gsel = 0.
  - The device count stayed at 24: the NAND and its inverter gave way to the gsel inverter and
    two transmission gates.
- **F11: systematic offset ±5.4 mV at ss and ff (0.31 mV at tt). Not fixed.**
  - Cause: with `out` on VMID, each mirror copies with an error of λ·ΔVds, with λ about 0.4 to
    0.6 /V. The error of the sourcing units (Vsd against NP1's) and that of the flip mirror (NPf
    against NP2) share NP1's and NP2's Vsg, which cancels. What is left is
    λp·(Vgs_f − VMID − drop_p) + λn·(Vgs_f − VMID + drop_n). So the output's natural level is
    Nf's Vgs, and the offset is g_o·(Vgs_f − VMID)/gm.
  - Vgs_f − VMID is +10 mV at tt, +40 mV at ss (hot and slow raise Vgs at 6.6 uA a fin, and VMID
    falls with vdd) and −21 mV at ff.
  - Diagnostic at ss (branch currents): sourcing −2.3 %, flip −2.2 %, sinking −2.4 %. At ff:
    +1.0 %, +3.7 %, +0.2 %.
  - Tried and not kept: a 16-fin Nf in weak inversion (0.94 uA a fin) with a 150-fin PMOS cascode
    on NPf. It gave +1.7 / +7.4 / +4.5 mV (tt/ss/ff).
  - A cascoded output would hold the units' Vds, but there is no room for it: `out` must reach
    0.2 and 0.5 V with 0.1 V knees.
  - 5.4 mV is 8.6 mrad, or 5.5 ps of static phase error at Kpd 0.63.

#### Open (wide-range OTA)

1. **Mismatch offset is about 3 times the first cut's.** This was a scratch run
   (`/tmp/ota2/mc.py`), not a project bench: tt, gsel = 1, OTA and filter DC, seeds 1 to 20,
   DELVTRAND 20 mV·sqrt(2/nfin) on every analog device.
   - The input-referred σ is 62 mV (mean 6.5 mV, largest 113 mV). At Kpd 0.623 that is about
     0.1 rad, or 63 ps σ of static phase error. The first cut had σ 22 mV.
   - By group, each drawn alone with the same seeds:

     | group | σ (mV) |
     |---|---|
     | pair | 3.6 |
     | tails | 29 |
     | diodes | 44 |
     | flip | 40 |
     | sourcing units | 18 |
     | sinking units | 20 |
     | switches | 0.1 |

   - Cause: a mirror's ratio error ε refers to the input as ε·I_q/gm_eff. For this OTA that is
     ε·0.2 V (52 uA against 256 uS), and the same quotient sets the linear range. A wide range
     and a small class-A offset conflict. More fins at the same current cut σVt by sqrt(fins), but
     they also lower the density and so raise gm/I. They buy little.
   - The ways out are those of open item 1 above:
     - let the comparator null the qspd output, not VCTRL − VMID;
     - trim the OTA while it is off during the band search.
     If the OTA is taken out of the static error, its offset still moves VCTRL by G·Vos: 40 mV σ,
     120 mV at 3σ, out of the ±0.15 V analog range. So a trim is needed either way unless the
     offset comes down. It changes the architecture and is open (doc/design_review.rst, DR-3).
2. The systematic offset over corners is ±5.4 mV (F11).
3. **G tracks a resistor ratio, not gm/I (DR-5).** G = 2B·R_lf / (2/gm1 + Rdeg) (tails and output
   conductance aside), and 2/gm1 is an eighth of the sum.
   - In this bench (ideal 10 uA bias) G is 0.640 / 0.625 / 0.598. Kpd·G is 0.399 / 0.397 / 0.315.
     The −21 % at ff is mostly Kpd's own spread (0.526).
   - With bias_cgm's constant-gm current, 2/gm1 also scales with R, and G would be flatter still.
     The ring's Kvco spread is then not followed. The loop model needs the measured G per corner.
4. The filter pole is 40.0 / 28.6 / 61.9 MHz with this OTA, because its 22 kohm output resistance
   lies in parallel with R_lf. The loop model should take R_lf as seen (2.50 / 2.91 / 2.02 kohm).
5. **scripts/qlk/detector.py is unchanged.** No printed figure's measurement had to change, and its
   ±20 mV DC sweep still brackets the offset at all three corners. Its "OTA at full scale"
   stderr line drives 0.1 V; 0.6 V would make it full scale for this OTA.
6. Not run:
   - .noise of the new OTA (Rdeg's and the mirrors' noise against the 0.2 ps line);
   - a transient of en or gsel toggling (the 8th unit's gate steering is checked at DC only);
   - the transistor OTA in the closed loop;
   - wires ×2;
   - mismatch at ss and ff;
   - a bias_cgm vbias in place of the ideal reference.


## Integral path: cmp_sa, qlk_integ, quadlock_ctrl, logic bench, co-simulation (first cut)

### Files
- `spice/cmp_sa.sp`: comparator, `.subckt cmp_sa vdd vss vctrl vmid ck az up` (ports as in
  `doc/cells.md`). 47 FinFETs (ASAP7 LVT), 6 resistors, 6 capacitors, 27 `{cwire}` capacitors (one on every internal net).
- `scripts/qlk/comparator.py`: command bench, `python3 scripts/quadlock.py comparator --corner tt`.
- `rtl/qlk_integ.sv`: integral accumulator. `rtl/quadlock_ctrl.sv`: minimal top.
- `rtl/tb/tb_qlk_integ.sv`, `rtl/tb/tb_quadlock_ctrl.sv`: self-checking logic benches.
- `scripts/qlk/rtl.py`: command bench, `python3 scripts/quadlock.py rtl`.
- `scripts/qlk/cosim.py`: `build(folder)`, `instance_lines(vvp, vdd, ...)`, `smoke(env)`.
- `tests/faults/acc_sign_inverted.patch`: planted fault for the rtl row.

### cmp_sa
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
(superseded: see Corners, mismatch and wire loads)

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

### Design failures (cause and fix)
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

### qlk_integ (rtl/qlk_integ.sv)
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

### quadlock_ctrl (rtl/quadlock_ctrl.sv)
Ports, in the order the co-simulation fixes: `clk rst_n cmp_up n32 ovr_en ovr_coarse[3:0] ovr_fine[7:0]`
in; `t[14:0] f[7:0] ota_en park gsel ring_en div_en gear` out.
- During reset, t shows the coarse preset and f the fine preset: ovr_coarse and ovr_fine when
  ovr_en is 1, otherwise 8 and 128. Both are taken at the first edge.
- qlk_integ runs from the first edge.
- ota_en = ring_en = div_en = 1, park = 0, gsel = n32.
- The header says that the sequencer, band search, lock detector and registers come later.
- `verilator --lint-only -Wall` is clean.

### Logic bench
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

### Co-simulation (scripts/qlk/cosim.py)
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

### Not done, or not measured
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


## Divider chain: design notes (first cut)

Cells `spice/div2_tspc.sp`, `spice/div78_tspc.sp`, `spice/div2_iq.sp`; bench
`scripts/qlk/divider.py` (`python3 scripts/quadlock.py divider --corner tt`).

### Cells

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

### Figures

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

### How the bench measures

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

### Design failures (cause and fix)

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


## vco: ring, banks, output buffer and the ring bench (first cut)

Cells: `spice/ring_core.sp`, `spice/capbank_coarse.sp`, `spice/capbank_fine.sp`,
`spice/out_buf.sp`, parent `spice/vco.sp` (wires only). Bench: `scripts/qlk/ring.py`
(`python3 scripts/quadlock.py ring --corner C [--temp T]`), with `find_codes(env, f)` for the
loop bench. Plot: `scripts/plot_tuning.py` writes `doc/plots/tuning.png`.

### Topology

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
  (superseded: see Corners, mismatch and wire loads)
- **capbank_coarse** (15 devices): 15 thermometer elements, one switch each (2.5 fins a fF:
  R·C about 2 ps), element k on node n(k mod 3). Sized for an equal frequency ratio, 6.2 % a step
  at tt, by measuring the loaded ring (see the notes on node weight below).
  (superseded: see Corners, mismatch and wire loads)
- **capbank_fine** (16 devices): all elements on n1. Bits 0..5 binary; f6, f7 drive three equal
  units of 64 LSB (ua = f6 | f7 by two parallel switches, ub = f7, uc = f6 & f7 through a static
  NAND + inverter), so each major carry compares one unit with six bits. Each C is sized so its
  small-signal on-minus-off capacitance at 8 GHz is its weight (the small bits are larger than
  binary because the 0.15 fF wire on their switch node keeps part of the C when off). LSB
  0.217 fF. `Cbal0`, `Cbal2` (7.2 fF) move part of the mid-code load onto n0 and n2.
- **out_buf** (12 devices): in → 7/3 → 10/8 → 30/24 → clk_out; a 6/5 branch from the second
  stage makes `div_ck`, so div2_tspc does not load clk_out; the 7/3 first stage again on `dum1`,
  `dum2`. The 20 fF sampler is the user's load on clk_out: the benches attach it.
  (superseded: see Corners, mismatch and wire loads)
- **vco**: ring out0 → out_buf `in`, out1 → `dum1`, out2 → `dum2`; both banks on out0..2.

Device count of the vco: 12 + 15 + 16 + 12 = 55 transistors (div2_tspc, 19, apart).

### Ring bench

Each run holds several loaded vco instances (vco + 20 fF on clk_out + div2_tspc with 1.5 fF on
its q for div78_tspc's clock), each with its own vbn source and its own VCTRL, so the instances
do not pull each other. vbn is the level bias_cgm settles to at the run's corner and temperature
(its operating point, found from near the running state), so the ring carries the bias's spread
as in pll_analog (failure 10 below; until commit 9fb6fae it was an ideal 10 uA into a 2-fin
diode, and the figures table below is from that bench). f is
counted as the logic counts it: rising crossings of vdd/2 on clk_out, 10 cycles after 16 cycles
of settling, from `wrdata` and interpolated crossings (a count that does not fit reruns once at
twice the length, then fails). Search: band table at fine 128 (two runs of 8), first band from
the slow end that reaches the target, fine code by interpolation in period, refined on the two
codes around it; a code outside 64..192 steps coarse one band toward it, at most three times.
Hold figures: `.temp` of the other end after the header's, the same band. About 16 runs,
4 to 5 minutes a corner.
(superseded for the count, now after 60 cycles, and the re-centring: see Corners, mismatch and
wire loads)

### Figures (commands as run; first cut)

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
- (The figures in this list are the ideal-bias bench's. With bias_cgm's vbn, failure 10 below
  and README.md's table: Kvco 0.52 to 1.36 GHz/V, hold positions 0.33 to 0.78, 7 GHz at ff,
  0 C on the slowest band at fine 200.)

`python3 scripts/plot_tuning.py` (tt, 25 C; run again on the ring bench with bias_cgm's vbn,
commit 9fb6fae) wrote `doc/plots/tuning.png`: the 16 bands at fine 0, 128 and 255, and f against
VCTRL on the 8 GHz codes (coarse 5, fine 176): 7.88 to 8.12 GHz over VMID ± 0.15 V, about
−1.5 % / +1.5 % (the architecture's ±1.9 % is not reached), Kvco 1.05 GHz/V over ±50 mV (1.04
on the ideal-bias bench). The steps are equal only at fine 128: at fine 0 and 255 they alternate
from band to band, since the fine code changes how much heavier n1 is than n0 and n2.

Not measured yet: clk_out 10-90 % edge, FoM / phase noise, 256-code monotonicity sweep at every
corner (only the carries 63/64, 127/128, 191/192 at band 15, tt, on the previous fine sizing:
+1.0, +1.0, +2.5 LSB; and in capacitance by .ac at cscale 0.8/1.0/1.2 and 2× wire: carries
+0.6..+4.5 LSB), the ring bench at `--at cwire=0.3e-15`.

### Design failures (cause and fix)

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
   (superseded: see Corners, mismatch and wire loads)
7. **clk_out duty 46.5 %.** Cause: the ring swings from vsn (~60 mV) to vdd and rises faster
   than it falls. Fix: out_buf's first stage 7/3 fins (from 4/3): 48.8 % at 8 GHz, tt.
   (superseded: see Corners, mismatch and wire loads)
8. **clk_out 10-90 % rise 25.6 ps at ss, 0 C.** Cause: last stage 30/24 fins for 20 fF plus
   wire. Fix: 42/34 with a 14/11 stage before it: 13.2 ps at tt, 22.3 ps at ss, 100 C (still
   over 20 ps there).
   (superseded: see Corners, mismatch and wire loads)
9. **The bench's first fall-time figure was a period minus the fall.** Cause: the 10 % and 90 %
   falling crossings were swapped. Fixed before the final runs.
10. **The ring bench's codes did not hold in the ff loop (DR-8).** Cause: the bench drove vbn
    from an ideal 10 uA into a 2-fin diode, while in pll_analog vbn comes from bias_cgm, whose
    constant-gm current goes with 1/Rs² and with temperature. At ff, 0 C bias_cgm's vbn is
    337.3 mV against the ideal unit's 324.3 mV, so the loop's ring ran a few per cent faster
    than the bench's codes said: the ff, N = 32 loop deck at a 2 ps step (run alone, outside the
    project) climbed from the preset fine code 111 to 140 in 100 reference cycles and still had
    VCTRL 117 mV below VMID and a phase error of -240 ps at its end (not locked). Fix: the
    ring bench holds each instance's vbn at bias_cgm's own level at the run's corner and
    temperature (a source: vbn feeds only gates). With it, `python3 scripts/quadlock.py ring
    --corner ff` (0 C) gives 8.0 GHz on coarse 13, fine 170 (was 111), Kvco 1.36 GHz/V (was
    2.37), hold positions 0.597 / 0.500 at 100 C (were 0.180 / 0.160; drift -0.024 / -0.025 %
    per °C at fixed codes, was -0.045); `--corner ss` (100 C; vbn 343.8 mV against 350.6):
    Kvco 0.515 GHz/V (was 0.477), fine codes 179 and 84 on band 0 (were 182 and 85);
    `--corner tt` (25 C; 343.3 against 339.2 mV): Kvco 1.080 GHz/V (was 1.070), codes 182 on
    band 7 and 176 on band 5 (were 183 and 177). The sign-off run's values are in README.md's
    table.

## Logic: sequencer, search, integral path with step levels, lock detector (rtl/)

The logic bench (`python3 scripts/quadlock.py rtl`, Icarus and Verilator, the unit benches and the
closed-loop benches around the real-number model) printed `failures = 0` at commit eef222f.
Lint (`verilator --lint-only -Wall`) is clean; `yosys` with `read_slang` and `synth` gives 2171
cells, 305 flip-flops and no latch.

1. **A count window that ended with its reader's clear was read as the new result.** The wake
   check read a standby count of 0 and missed a 1.5 % drift. Fix: `qlk_count` masks `done` while
   `clear` is high.
2. **Override codes came one edge late.** The enables rose on the edge that loaded the codes, so
   the ring ran one cycle at coarse 8, fine 128. Fix: the enables are registered from the present
   state and change with the codes.
3. **The watchdog was late for DR-11.** With 6 quiet cycles, loss of lock came 9 divider edges
   after the last reference edge (two synchroniser stages and the quiet count). Fix: WATCH = 4,
   6 or 7 edges.
4. **Relock at ss missed 1 us (1.42 us, 354 cycles, in the model).** Causes: the 64-cycle wake
   check (about 70 cycles); the loop lag let level 0 overshoot by 5 LSB and level 1 by 2.5 LSB,
   walked back at 1/4 LSB every 9 cycles (about 100 cycles); lock waited for a window boundary.
   Attempts: WAIT of 5, 3 or 12 alone gave 308 to 324 cycles; a quarter-size back-step 268 to
   274; a back-step of WAIT/2 old steps 188 and 230. Fix: the wake check reads 16-cycle windows
   and ends at the first one that counts; a reversal at levels 0 and 1 steps back WAIT/2 of the
   old steps before its 16-cycle hold; lock rises at level 5 when the last window was clean.
   The margin is thin (230 cycles against 250) and depends on WAIT matching the loop lag.
5. **Resuming the held level after a small wake count was slow.** At 1/4 LSB after a count of 1
   the stand-in plant relocked in 1.40 us, from 1 LSB in 0.88 us: one count is 4 to 10 LSB, which
   the fine levels walk slowly. Fix: any count at wake restarts the step at 1 LSB; a clean check
   resumes the held level. This departs from the review's wording (DR-25), which resumes unless
   the drift exceeds the analog range.
6. **Cold start at tt took 1388 cycles (5.6 us).** The fine search spent 64-cycle windows on bits
   below the count's resolution, where the count toggled by one, and a code of 70 forced a second
   search. Fix: the search settles at a count of at most one either way (0.78 %, inside the analog
   range at every corner): 965 cycles.
7. **Bench tooling.** Icarus's `$isunknown` on a wide concatenation reported unknown for known
   values, so the reset test uses `^{...} === 1'bx`; Verilator rejects a computed delay, so the
   benches repeat a fixed step.

In standby the divider is gated, so nothing clocks the watchdog. The codes live in the REF_CK
domain, which freezes with nothing lost; the wake write restarts the divider, which re-arms the
watchdog within its first edges. Loss of lock is cleared by writing STATUS bit 1 or by CTRL
restart, because the register port has no read strobe.

## Jitter budget (scripts/budget.py)

The estimate is built from the ring's impulse sensitivity (charge kicks in one transient of the
loaded vco at the 8 GHz codes), .noise of every ring_core device at 32 bias points over its cycle,
and .noise of bias_cgm, of qspd with the OTA and filter, and of ref_ppf with ref_buf, shaped by the
linear loop. The kicks on vsn give Kvco 1.100 / 0.518 / 1.377 GHz/V (tt / ss / ff) against the
ring bench's 1.080 / 0.515 / 1.360. `python3 scripts/budget.py --corner C` gave 4.02 / 3.86 /
4.28 ps rms at 8.0 GHz (commit 46dbdf3). ASAP7's model cards have no noise parameters, so flicker
comes from BSIM-CMG's defaults.

1. **The bias line set the jitter.** Cause: ring_core's footer Nf mirrors bias_cgm's
   2-fin diode 120 times, so vbn's noise (46, 33 and 10 nV/sqrt(Hz) at 1, 10 and 100 MHz at tt,
   from N1, N3 and N4 of the constant-gm core) moves the ring at 14.6 GHz/V (6.9 at ss, 18.4 at
   ff), and Cbn's 110 MHz corner filters none of it within the loop's band: 3.78 / 3.34 / 4.15 ps
   of the totals. The ring with its vbn line has a figure of merit of 147 dB at 1 MHz (tt), the
   ring's own devices 163 dB. Fix: ring_core's footer gate behind 16 kohm and 5 pF (with the
   bias's 4 to 30 kohm, tau 0.1 to 0.23 us, corner about 1 MHz). With 10 pF a scratch clone gave
   2.03 / 2.58 / 2.01 ps at tt / ss / ff but needed about 800 cycles of bias settle at ss; 5 pF
   needs 410, so the sequencer's bias settle became 512 cycles. The model bench's jitter in the
   sign-off run at ced6b0a: 2.20 / 2.87 / 2.32 ps; `python3 scripts/budget.py --corner tt` after
   it: 2.22 ps, bias 1.76 ps. Decks that start the ring with uic preset the filter node, and the
   loop deck presets the bias lines too.
2. **Noise decks were judged unfinished.** Cause: a .noise run from a .control block prints no
   'Total analysis time'. Fix: the decks end with rusage.

## Block benches and their tests

1. **The reference-path bench's VMID ripple reads 0 (open, DR-20).** VMID carries only its own
   decoupling there, because ref_ppf and ref_buf have no VMID port, so the row cannot fail. A
   strict expected failure in tests/test_refpath.py keeps it listed until VMID is loaded with
   qspd, loop_filter and cmp_sa as in pll_analog.
2. **The tuning plot went to the old folder.** Cause: plot_tuning.py still wrote to docs/plots
   after the documents moved. Fix: it writes doc/plots/tuning.png.

## Real-number model (model/, scripts/qlk/model.py)

The model steps at T_ref/64 around the real logic; Icarus and Verilator give byte-identical
records. Its block parameters come from the corner's own ring, detector and comparator runs in
the same bench run. The loop gain fitted to the model's jitter transfer agrees with the gain
computed from the block figures within 2 % at tt and ff and 12 % at ss.

1. **Parameter names with an underscore were not found under Icarus.** Cause: the reader's
   blank test compared a byte with string literals, and under Icarus 13 that test was also true
   for '_', so `t_ref_ps` was read as `t`. Fix: compare with the byte codes 32, 9, 10 and 13.
2. **The divider showed 62.5 ps of phase that the circuit does not have.** Cause: every block
   steps on one tick and reads the others' outputs from the tick before, so the divider's phase
   was the ring's one tick late; a 0 ps step read 60 ps after release. Fix: the divider carries
   the ring's phase over that tick at the ring's frequency, and ring and divider start from the
   enabling tick's values.
3. **The comparator's input-RC deck was judged unfinished.** Cause: an analysis run from a
   `.control` block prints no 'Total analysis time'. Fix: `rusage` at the end of the block.
4. **Relock above 1 us with the first whole logic.** From the model's record at tt: after wake
   the OTA stayed off and VCTRL parked for a 64-cycle count while the phase ran 1.1 ns away, then
   the step restarted at 1 LSB: 0.89 to 1.14 us at tt, 1.18 to 1.31 us at ff. Fix in the logic
   (wake on 16-cycle windows, see the logic's entry 4): 0.64 to 0.84 us.
5. **Cold start at ss, N = 32 took 19.8 us with the first whole logic.** The acquisition rang
   with VCTRL saturating at ±180 mV after the fine search. With the fine search settling at a
   count of one and the back-step at the coarse levels, 2.6 to 4.6 us.

The jitter transfer's bandwidth at ss misses the specification's 12 MHz because the ring's Kvco
there is 0.455 GHz/V on band 0, which puts K at 0.45 of nominal (DR-18); that is the ring's
tuning, not the model. The model's loop-filter park time constant is taken as a quarter of
R_lf·C_lf, not measured.

## Loop bench on the whole logic (scripts/qlk/loop.py, benches/quadlock_cosim.sv)

The loop starts from its preset state: the ring bench's codes through the register override,
level 4 (1/16 LSB) with a WAIT of 2, VCTRL parked at VMID until the release, the bias lines and
ring_core's filter node preset, and DIV_I released about 200 ps behind REF_I. A run is locked
only when the phase errors of its last 32 reference cycles lie within 25 ps and the step level
does not change in them.

1. **DIV_I started almost half a period late when released on the logic's edge.** At tt it came
   1.83 to 1.97 ns after REF_I, where the detector's gain is low, and VCTRL ran to +190 mV; after
   16 cycles only about half the error was gone. Fix: the co-simulation wrapper moves the release
   of the ring, the dividers, the OTA and the park switch, so DIV_I starts about 200 ps late.
2. **The dividers' start differed between corners by half a period.** Cause: div2_iq has no
   enable, so it keeps the state the supply ramp left (DIV_I low and DIV_Q high at tt, ss N = 32
   and ff; both low at ss N = 28). At ss, N = 28 DIV_I then started 1.46 to 1.74 ns early, VCTRL
   reached −173 mV below VMID, and the loop had not locked after 60 cycles. Fix: a short start run
   measures where DIV_I starts and the release is shifted by the difference; a start-up toggle
   within 0.95 T of the next edge is not counted as a cycle.
3. **ss, N = 32 failed the lock test on its step level at 60 cycles.** Cause: at ss the
   proportional pull-in alone takes about 25 cycles (K is 0.53 of tt's), so the reversal from
   level 5 to 6 fell at cycle 30, inside the window. Fix: 70 cycles after the release; the loop
   then locked with 8.4 ps.
4. **The first decisions after the release read the parked VCTRL (open).** Cause: the
   comparator's 5 ns input RC and its late clock: the first one or two decisions give up = 0 while
   VCTRL − VMID is already +58 to +81 mV, so the path steps once the wrong way and halves at its
   first real decision (level 4 to 5 at cycle 3). Proposed fix in the logic: after a load, wait
   max(WAIT, 2) cycles before the first decision. Not made: the logic bench and every loop run
   would have to run again.
5. **The bias lines drained the ring's filter at the loop's start.** Presetting only ring_core's
   filter node was not enough: in the tt deck the footer gate fell 6.0 mV below its level while
   the bias started from zero (about 0.9 % in frequency, recovering with the filter's 0.3 us).
   Fix: the loop deck presets vbn, vbp (across its decoupling to vdd), vbias and the filter node;
   the footer gate then stays within 0.16 mV of its level through the bias settle.

Attempts on the lock rows, dev runs with the bench as committed at each step (figures from the
bench's own output):

| attempt | change | tt 32 | tt 28 | ss 32 | ss 28 | ff 32 | ff 28 |
|---|---|---|---|---|---|---|---|
| 1 | 60 cycles, a fixed release shift set from tt | locked, 2.7 ps | locked, 4.1 ps | level change in the window | not locked, −135 ps | locked, 6.8 ps | locked, 2.1 ps |
| 2 | start run places the step; 70 cycles | | | locked, 8.4 ps | locked, 20.3 ps | | |
| 3 | ring_core's filtered footer, bias presets | locked, 0.9 ps | locked, 0.1 ps | locked, 8.5 ps | not run | locked, 0.3 ps | locked, 0.6 ps |

The model's overshoot misses its row everywhere in these runs (28 to 376 %): the transistor
loop's overshoot in the 8-cycle mean is only 0.1 to 2 % of the step, so a few ps of difference is
a large relative error.

## Corners, mismatch and wire loads

Blocks checked at both temperature ends of every corner, under threshold mismatch and with their
real neighbours and doubled wire loads. Figures are from working runs of this round
(`python3 scripts/quadlock.py BENCH --corner C [--temp T]` in build/dev/ or a scratch copy, or
`signoff sim signoff/quadlock.toml BENCH --corner C` from a clone), not from the sign-off run.

### Design failures (cause and fix)

1. **Kvco followed the threshold and the temperature (DR-18, DR-30).** At coarse 8, fine 128
   Kvco/f was 18.9 / 6.4 %/V at tt 0 / 100 C (ss 17.1 / 6.6, ff 16.9 / 5.7). Cause: the triode
   footer on vbn (vsn about 65 mV) gave most of a trim step back, and the trim device Nc on VCTRL
   followed its threshold and mobility. Fix (94c14c7): the footer works in saturation and carries
   the sum of two V-to-I converters, vdd/2 over Rf (mirrored x28.6) and VCTRL over Rt (x7.25);
   vsn on 1 pF. The resistors' spread cancels in Kvco/f; d(ln f)/d(ln I), 0.55 to 0.62, is what
   is left of the temperature. First trial at 0.46 mA: Kvco/f only 8.5 to 10.5 %/V, so the trim was raised x1.35.
   Ring bench, signoff sim ... ring at both ends: Kvco 1.135 / 0.946 (tt 0 / 100 C), 1.061 / 0.864
   (ss), 1.092 / 0.938 GHz/V (ff), against 0.48 to 1.47 before; ring power 0.33 to 0.67 mW, vsn
   117 to 171 mV with 7 to 20 mV peak to peak; drift +0.008 to +0.018 %/C at fixed codes.
2. **Capacitors to vdd started 0.7 V off under uic.** Kvco read 0.003 to 0.7 GHz/V; in the
   reference-path bench VMID drifted 0.6 mV over 48 ns (vmid_ripple 0.33 mV at tt). Cause: with
   uic ngspice charges a capacitor from the .ic values of its nodes and takes 0 V for vdd when it
   is not listed. Fix: the supplies are in the .ic lines; presets() shifts the vdd-side gates.
   vmid_ripple then 0.0025 mV at tt (build/dev/nets_refpath_tt_25).
3. **No operating point for the new ring at ff 0 C** (gmin and source stepping failed, "Timestep
   too small" at the first point). Fix: the ring bench keeps uic, with presets from a parked
   ring's operating point.
4. **The ring bench's search stepped past a band it had visited.** Fix (803a6c3): it re-centres at
   most twice and may step back, as the logic (qlk_band) does; tests/test_ring.py holds a case
   with 12 % steps.
5. **The ring bench counted too early.** With out_buf's duty loop the ring's frequency moves by
   0.4 to 0.5 % until about cycle 50 (ss, codes (1, 167): 7.041 GHz counted after 16 cycles,
   7.015 after 60, 7.015 after 150; tt (5, 166): 7.960 / 7.921 / 7.920). The loop's preset codes
   were 2 to 3.5 fine LSB off what the loop's ring needed and the integral path was still walking
   in the loop's window: 30.5 ps at ss, N = 28 (clone at c6aa4b3, folder loop_n28_ss_100) and
   60.1 ps at tt, N = 32 (clone at c93721a). Fix (1b46520, then a5f406d): the ring bench counts
   after 40 cycles (scripts/qlk/ring.py SETTLE; on the ring of a5f406d: tt (5, 166) 7.9104 /
   7.9110 / 7.9097 GHz after 40 / 60 / 80 cycles, ss (1, 167) 7.0123 / 7.0106 / 7.0105), and so
   does the jitter budget's sensitivity run (scripts/qlk/noise.py SETTLE). Loop runs on the tree of
   1b46520 with 60 cycles (`python3 scripts/quadlock.py loop`, clones of 1b46520): tt, N = 32
   codes (5, 157), locked, 9.76 ps, spurs -70.4 / -70.2 / -79.7 dBc, 2,288 s wall; ss, N = 28 codes
   (1, 168), locked, 2.91 ps, model_settle_error 9.09 %, model_fine_error 0.031 LSB, 2,339 s wall.
6. **The comparator's reference was VMID, not the filter's rest (DR-17, DR-28).** VREF_LF − VMID
   read −0.53 (tt 0 C), −2.45 (tt 25 C), −7.95 (tt 100 C), −3.26 (ss 0 C) and −10.49 mV (ss
   100 C). Fix (eccb07d, 7397f3a): a decoupled replica of the filter's divider inside loop_filter
   (56 kohm to each rail, ten times Rlfp and Rlfn, 2 pF: 28 kohm, 56 ns, 6.2 uA) makes VREF_LF;
   the park switch parks VCTRL on it and cmp_sa compares with it and zeroes on it. Resting the
   filter on VMID was not taken: it would send the OTA's acquisition current through bias_cgm's
   VMID, an inverter's trip point 0.5 to 10.5 mV off vdd/2.
7. **The reference-gap deck stopped with "time step too small"** (xb.enb, xo.p7, lfin) at the
   comparator's first decision at tt 0 C, ff 0 C and ff 100 C with an 8 ps largest step; gear did
   not help. Cause: the StrongARM regenerates far faster than 8 ps. Fix (d7e1d5c): 4 ps, 60
   settling cycles instead of 100; the deck gained bias_cgm's .nodeset and a check that vbn runs.
8. **C_lf dropped from loop_filter in the VREF edit.** Detector runs stopped at "filter response
   never falls 3 dB"; VCTRL's 2 f_ref ripple read 278 uV against 32 uV. Fix (7928633): Clf
   restored (1.58 pF); gap and kickback taken again.
9. **The OTA's input offset was 60 mV sigma (DR-29).** Mismatch sweep at tt, 30 seeds: nominal
   +0.29 mV, mean −14.7 mV, sigma 59.9 mV (64.3 at gsel 0). Cause: every current-defining device
   carries 26 or 52 uA and the degenerated pair refers a current error through I/Gm = 0.23 V,
   so 1 % of any current is 2.3 mV at the input. Fix, partial (ef074d8): each current-defining
   device an 8-high stack of 8x fins, Rdeg 16.9k for the same G: sigma 11.2 / 12.1 mV. Open:
   see the attempts below.
10. **The mismatch bench ran far over budget.** 3 seeds of ref_buf + div2_iq over 8 cycles took
    205 s; 31 comparators 128 s a step; 109 chains with a bias_cgm each 321 s. Fix: ref_buf by
    per-transistor weights (32 buffers), bias_cgm by an operating point of 30 copies and the
    balance shift per volt of each line, the 16 edges by their balance shift per second, the
    comparator's first decision after a settled zeroing (1.3 ns a deck), 5 bisection steps, an
    OTA sweep of ±0.12 V in 6 mV steps. Still 16 to 26 minutes a corner (time-out 40 minutes,
    4eef13f); the chains (13.7 minutes at ss) could drop the OTA (about 1650 devices, not 5800).
11. **ref_buf and div2_iq copies had no operating point** (trip points and latches at rest;
    singular matrix), and a supply ramp left ref_buf's 10 ns self-bias unsettled (duty 37.8 %).
    Fix (3cc4e0f): the nominal unit's operating point with 1 Tohm shunts and itl1 = 2000, every
    copy started from it with uic. The ref_buf transient needs 1 ps steps (5 ps trap and 2 ps gear
    stopped at 1.9 ns).
12. **Single-edge weights did not add up.** The eight REF weights gave +0.775 and the DIV weights
    −0.783 where a common shift must give +1 and −1. Cause: one edge alone leaves both switches of
    a steering pair on for a moment. Fix (bb9398c): weights for an edge with its complement's
    (mean lateness and skew); they now add to +0.998 and −1.000.
13. **Comparator decks at ff stopped at the latch** with a 5 ps step. Fix (078b270): 2 ps.
14. **out_buf's duty missed 50 ± 2 % (DR-31).** 48.8 / 51.9 / 47.9 % at tt / ss 100 C / ff 0 C,
    sigma about 1 %, 4 to 12 of 20 seeds outside 48 to 52 %. Cause: the ring node's slow,
    asymmetric edges (vsn to vdd) map the first stage's trip into duty with a gain that moves with
    the corner; the 3-fin NMOS alone has 16 mV sigma. Fix (25c8423): a duty loop inside out_buf,
    ports unchanged: clk_out averaged by two 15 kohm RC sections, compared with a 20k/20k vdd/2
    divider (100 fF) by a 256-fin NMOS pair with degenerated 64-fin PMOS loads, integrated on
    40 fF behind 10 kohm; vc starves the first stage's 4-fin pull-down and 8-fin pull-up legs,
    each beside an always-on 1- or 2-fin device, so standby keeps clk_out low.
15. **The first duty loop rang and crept.** From 50 mV off: 52.6 → 49.0 → 50.0 → 49.7 %, within
    0.05 % after about 12 ns; 0.4 % creep over 30 ns from uic. Cause: the 2 ns averaging pole
    near crossover and a 100 kohm reference recovering from kickback with 7 ns. Fix: the values
    above (10 kohm reference, two averaging sections): within 0.05 % in 2.6 ns at tt, 8 GHz.
16. **clk_out's edge 22.8 / 20.9 ps at ss 100 C (DR-21).** Fix: second stage 20/16 and last
    56/45 (18.3 ps in a trial), then 19.0 to 19.3 ps over the bench's seeds; 24/19 and 66/53
    (e4fb950): 17.2 ps at ss 100 C, N = 32.
17. **A far seed settled late at ss 100 C** (seed 11: 58.4 → 49.5 % in 6-cycle windows;
    duty_settle_pct 1.57). Cause: vc slews from standby at tail current over about 60 fF. Fix
    (e4fb950): tail 16 uA (Rb 25 kohm, Rs 12.5 kohm): within 0.1 % by cycle 36.
18. **Buffer bench: too few cycles, no operating point, 400 MB a run.** The length came from the
    band's fine-0 frequency ("0 rising crossings after 15.734 ns", ss, N = 28); 31 copies spent
    5 minutes in stepping and failed at tt ("trouble with node xvn.out0"); every vector was
    saved. Fix: length from the target frequency less 5 %; one parked copy solved, every copy
    started from it with uic (out_buf at its standby levels); .save of the clock outputs only.
19. **Buffer bench at ff 0 C: "Timestep too small" at 0.77 ns (node dkn)** with a fixed 3.7 ps
    step. trtol=1 ran it but took 709 s of CPU at ff, N = 32. Fix (1211892, d3162a1): a fixed
    2.5 ps step with trap's truncation control, 34 settle and 8 counted cycles, and one rerun at
    2/3 of the step if a run still stops. The two agree within 0.03 % of duty; the fixed step
    reads the 7.6 ps edges 0.3 ps slow.
20. **Reference-path deck with cmp_sa had no operating point** (every ref_buf at its trip point,
    so cmp_sa's clock sits at mid-rail). Fix (6040938): an operating point without cmp_sa, then
    the transient from it with uic. With the stronger output latches of attempt A at ff the
    operating point failed again; nodesets put each out/outb pair on one side (a58fc45).
21. **signoff found no neighbours.** signoff passes only a bench's listed cells in
    $SIGNOFF_NETLIST: refpath and divider missed qspd, the OTA, loop_filter, cmp_sa (8041193,
    6ec783b); `make wires2x BENCHES=comparator,detector` on f59d057 stopped on "unknown subckt"
    for loop_filter and bias_cgm. Fix: the cell lists carry the neighbours.
22. **div2_iq under the detector's own gates (DR-32).** With real loads div_iq read +3.08 / +3.18
    ps (N = 28 / 32) and the complement skew 4.74 ps at tt. Cause: DIV_Q/Qb carry qspd's PMOS
    second level (2 x 10 fins), DIV_I/Ib its NMOS first level (8 fins), against 2-fin outputs.
    Fix (edc4e7c): dummy gates for equal loads (PMOS 14 fins on DIV_I/Ib, 8 NMOS fins on DIV_Q/Qb),
    master and slave outputs 5:4, weak 2-fin cross-coupled pairs. Chain bench N = 28: I/Q +0.11 /
    −1.08 / +0.53 ps, skew 0.75 / 0.92 / 0.62 ps (tt / ss / ff).
23. **ref_iq_error at ss and ff (DR-32).** Real loads: −1.47 / +0.86 / −4.32 ps (tt / ss / ff).
    Cause: the squaring stages' delay follows their input slope (I and Q amplitudes part by
    ω·R·C: 0.131 against 0.204 V at ff), plus about −1.4 ps from REF_Q's lighter load at the
    detector. Attempts that failed, ff: stronger outputs −4.17 ps; linear gain 1.5 −4.45 ps; gain
   2 −6.58 ps (x1 clips); gain 0.75 −4.36 ps with ref_duty_i 50.107 %. Fix (4b09c20):
    300 fF slew capacitor on x1, stage 2 at 16/24 fins, stage 3 at 11:12, Rq 0.8 % above Ri:
    +0.79 / +0.14 / −0.85 ps; all six refpath rows met at ff under signoff sim from a clone.
24. **The model did not settle at ss, N = 28 (model_settle 250 %).** Cause: the model's fine
    curve interpolated between codes 0, 32, ..., 255 while the fine bits are not binary (bit 4
    weighs 41 % of bit 5): code 179 read 6.967 GHz in the model against 7.0037 GHz. Fix (7219239):
    the model measures the ring code by code within 4 codes of the loop's preset code. Rerun
    (clone at 8041193): model_settle 9.09 %, model_fine_error 0.188 LSB.
25. **One loop run took 37.5 to 39.6 minutes.** Causes: a 23-cycle start run only to find DIV_I's
    start; 16 bias-settle cycles for ref_buf's self-bias (REF_I moved 146 ps over 18 cycles).
    Fix (7219239, 6f5b290): no start run (the wrapper reads DIV_Q at the release and adds half a
    cycle when high); ref_buf's input stages preset at their trip point, 8 settle cycles; only
    recorded vectors saved. Not timed in CI yet.
26. **VREF_LF sagged through the release.** A parked loop deck (ss 100 C, N = 28) read VREF_LF
    0.2959 V at 10 ns and 0.3197 V at 40 ns against 0.3325 V. Cause: cmp_sa's 400 fF input
    capacitors start at 0 V under uic and take 55 mV off the replica's 2 pF. Fix (be31bec): vf and
    vfm preset at their operating point: VREF_LF 0.33258 V from 10 to 40 ns. Not rerun in a loop.
27. **The wire study's bias_start run was refused** at 0.3 fF ("never uses {cwire}"), and the first
    cut of the study lost the other benches' table. Fix: a refused run is listed and the others
    tabulated (c7a2147); bias_start's deck carries its own wire loads (c986692).
28. **vmid_ripple had no figure when small.** 0.002249 mV at ss 0 C, 0.665 V was left "not
    measured" by signoff's unit-prefix guard. Fix (c986692): microvolt figures printed as their
    rows' unit (VMID ripple, kickback, reference gap).

29. **The saturated footer made the bias line's noise the jitter.** The jitter budget at tt, N = 32
    (`python3 scripts/budget.py --corner tt --ndiv 32` at 1b46520, after the budget's scripts
    followed the new footer) gave 4.92 ps against 4 ps, 4.61 ps of it from the fixed part's gate
    vfix: Nf, saturated at gm/I near 17 /V, moves the ring about 100 GHz per volt of its gate
    (15 GHz/V for the triode footer), and below the loop's bandwidth a type-I loop leaves that
    noise flat at (c / K)^2 S_v. Fix (a5f406d): Cbf 5 -> 40 pF (corner 2 MHz -> 250 kHz), with a
    32-fin bypass across Rbf while en is low, so that the filter settles with the bias through
    Nd's 1/gm in about 0.2 us and not through 16 kohm x 40 pF. Budget on it: tt 2.66 ps (bias
    2.03), ss 3.94 ps (bias 3.05) in working runs; the rest of the bias term is the V-to-I's
    flicker below 100 kHz (vfix 40 nV/sqrt(Hz) at 10 kHz, 20 at 100 kHz at tt).
30. **The model refused the ring table at tt.** At band 0, fine 0 (about 14 GHz at tt) clk_out no
    longer follows the ring (the count read 8.44 GHz after a retry), so the table was not
    monotonic and the loop bench printed no model figures at tt, N = 32 (working run at 1b46520).
    Fix (a5f406d): the model samples the slowest band, the targets and one band faster than the
    fastest target, as far as the search and re-centring go; faster bands take that band's curve.
31. **The loop bench's lock test failed on settled loops.** In the clean-clone sign-off run of
    a5f406d, four of the six loop runs (tt N = 32, ss N = 28 and 32, ff N = 28) printed locked = 0
    with the last 32 cycles' phase errors within 4.3 to 13.7 ps and final errors of 0.5 to 2.5 ps:
    with the ring bench's codes now within a fraction of an LSB, the integral path reverses early
    and its step level descends (5 -> 8 at tt, N = 32, cycles 42 to 60; 6 -> 8 at ss, N = 32)
    inside the judged window, and the test asks for a constant level (DR-19). The runs' other
    figures (spurs, phase error, power, the model comparison) are printed only when locked, so
    those rows have no value there. Not mended: a run about 25 cycles longer (35 % more time, with
    a loop run already over its 30 minutes) lets the ladder reach its last level first.
32. **The model's detector run stopped at ff.** One phase point (m_det1_15) stopped with "time step
    too small" at bias_cgm's enb with a 10 ps largest step, in the model bench and the loop bench
    at ff (sign-off run of a5f406d), so neither printed model figures at ff. Fix (after that run):
    such a run runs once more on half the step; the stopped deck ran through on 5 ps. The sign-off
    run with the fix was not made in this round; `python3 scripts/quadlock.py model --corner ff` on
    the fixed tree (a clone of 7151594) retried m_det0_15 and printed jtf_bw_mhz 15.590 (N = 28;
    18.992 at N = 32), jtf_peaking_db 0.000, jitter_rms_ps 2.469, relock_us 0.968 and coldstart_us 4.096.
33. **Parallel runs in one folder read a truncated ngspice start-up file.** The jitter budget's two
    sensitivity runs at tt, N = 32 in that sign-off run stopped with "Unknown model type
    bsimcmg_va": each run rewrote `.spiceinit`, and one started while the other had truncated it.
    Fix (40b7b7c): the file is replaced whole, and only when it differs; a test reads it under
    three parallel writers.

### Rows still unmet: attempts

**coarse_step at ss** (≤ 6.5 %). The banks' metal follows cscale while the ring's own load is
device capacitance, which moves the other way (NMOS gate at 0.55 V: 0.056 / 0.065 / 0.080 fF a
fin at ss / tt / ff). New footer on the old banks (build/dev/ringr7_b1_*): largest step 7.23 /
7.94 / 6.68 % (tt / ss 0 C / ff 0 C), coverage 2.82 / 3.01 / 2.60.
- Attempt 1: elements from a fit of the period against each node's capacitance, all metal; fit
  error 1.1 %, not run alone.
- Attempt 2: those elements with 35 % as NMOS capacitor: tt 5.92 to 6.58 %, ss 0 C 5.81 to
  6.61 %, coverage 2.611 / 2.579.
- Attempt 3: corrected for 6.3 %, 35 % MOS: tt 6.25 to 6.42 % (2.667), ff 0 C 6.15 to 6.76 %
  (2.761): the MOS share overshoots at ff.
- Attempt 4: 25 % MOS everywhere: ss 100 C 6.09 to 6.62 % (2.686), ff 0 C 6.01 to 6.51 % (2.649).
- Attempt 5: 30 % MOS on n0 and n2, 20 % on n1, four elements 1 % smaller (803a6c3): signoff sim
  from a clone: tt 0 C 6.427 % / 2.646, tt 100 C 6.536 / 2.649, ss 100 C 6.609 / 2.687, ff 0 C
  6.462 / 2.645.
- Attempt 6 (9a50193): ss 100 C 6.529 % / 2.675, ff 0 C 6.596 % / 2.633.
- Attempt 7 (49c0333): ss 100 C 6.526 % / 2.665, ff 0 C 6.596 % / 2.623.
- Kept: 803a6c3's plan (c8af631). Best: 6.609 % at ss with ff 6.462 %. The bench knew a step to
  about 0.15 % (10 cycles after 16); not tried: a longer count (now 60 settle cycles, item 5
  above) and single-element trims.

**phase_error_mismatch (25 ps) with ota_offset (≤ 6 mV).** OTA by construction (tt, 30 seeds):
- Attempt 1: loads, flip and output units x16 fins, pair x4: sigma 63.7 mV (weak inversion
  raises gm/I 2.5x), nominal 40.9 mV.
- Attempt 2: 4-high stacks of 4x fins: sigma 22.9 / 24.5 mV (gsel 1 / 0), nominal −0.22 mV.
- Attempt 3 (kept, ef074d8): 8-high stacks of 8x fins, Rdeg 16.9k: 11.2 / 12.1 mV. Over 0 and
  100 C: means −0.14 to −2.10 mV, sigma 10.00 to 14.08 mV; ota_offset 40.0 / 35.7 / 42.4 mV
  (tt / ss / ff). Sigma falls as 1/√area; 2 mV needs about 2000x the first cut's area. Only an
  offset trim set at start-up through the comparator holds it; it needs trim ports on the OTA, a
  sequencer state and the model's trim: not built.
- Mismatch bench, committed method: tt 92.8 ps (mean −5.6, sigma 29.1; nominal +0.57), ff
  106.5 ps; ss 94.5 ps with the first edge-weight form. Shares at tt (|mean| + 3 sigma): qspd
  6.2, OTA 36.5, comparator 3.7, bias 9.1, reference buffers 72.6, divider 2.5 ps. ref_buf's
  squaring stages' trip mismatch dominates (seeds 1 and 2: 41 ps of I/Q error); not mended.

**Duty at ff 100 C** (outside CI's corners). `quadlock.py buffer --corner ff --ndiv 28 --temp 100`:
nominal 48.73 %, seeds 47.67 to 49.81 %, duty_low missed by 0.33 % (N = 32: 48.05 to 49.93 %).
Cause: the loop centres clk_out's area; the edges' shapes differ by about 0.9 ps a period.
- Attempt 1: sense path at 5 kohm / 45 fF twice, 30 fF at va: va − vr 11.5 → 2.1 mV, duty 49.25 →
  49.27 % (single copy).
- Attempt 2: reference at 0.502 vdd: nominal 48.88 %, seeds 47.77 to 49.98 %; the shift ff needs
  would put ss 0 C's highest seed near 51.7 %.
- No third attempt. To try: sense a complementary clock and integrate the difference. Elsewhere
  the bench met 48 to 52 % (tt 0/25/100 C, ss 0/100 C, ff 0 C; seeds 48.86 to 51.20 %, edge 7.6
  to 17.2 ps; working tree of 03:15 to 04:30 UTC, ring tuning then in progress); signoff sim buffer at tt, N = 32 (clone at 4eef13f): 49.061 / 50.668 %, 10.82 ps.
  ss 0 C seed 11 settles late (71.4 → 50.2 %), read about 0.1 % high at cycle 34.

### The crossings

Each block's shortest bench (comparator, bias_start, refpath, detector, divider, ring) once,
outside CI, on the tree from 03:47 UTC (head e4fb950 and later commits as they landed), by a
scratch runner with six [[corner]] stanzas appended to a scratch copy of the configuration:

    signoff sim CONFIG BENCH --corner x_CROSSING -j 1 --out DIR --at temp=T

| crossing | process | vdd | temp | rscale = cscale |
|---|---|---|---|---|
| ss_cold_lowv | ss | 0.665 V | 0 C | 1.2 |
| ff_hot_lowv | ff | 0.665 V | 100 C | 0.8 |
| ss_passives_0p8 | ss | 0.665 V | 100 C | 0.8 |
| ff_passives_1p2 | ff | 0.735 V | 0 C | 1.2 |

The two tt crossings, tt_passives_0p8 and tt_passives_1p2 (tt, 0.70 V, 25 C, R and C x 0.8 / x
1.2), ran later, on a clone of f2af24e (the ring footer's 40 pF filter in), by the same runner
(scratch copy /tmp/lead/cross/crossings.py, runs 09:24 to 10:28 UTC, 30 and 23 minutes). The four
above predate that filter and were not repeated. Misses (listed, not mended):

| crossing | row | value | limit | likely cause |
|---|---|---|---|---|
| ss_cold_lowv | ref_iq_error | −2.714 ps | ±2 | amplitude split ω·R·C, ref_buf's delay on amplitude, lower gain |
| ss_cold_lowv | ref_duty_i | 49.761 % | 49.9 to 50.1 | REF_I's trip against its input's level; REF_Q inside |
| ss_cold_lowv | div_compl_skew | 1.042 ps | ≤ 1 | slow edges at low supply |
| ss_cold_lowv | coarse_step | 6.666 % | ≤ 6.5 | bank C x 1.2, ring device C not; 8.0 GHz on band 0 |
| ss_cold_lowv | vmid_ripple | no figure | ≤ 0.1 mV | unit guard (item 28, since fixed) |
| ff_hot_lowv | ref_duty_i | 50.122 % | 49.9 to 50.1 | as at ss cold, the other way |
| ff_hot_lowv | coarse_coverage | 2.5961 | ≥ 2.6 | bank against device capacitance |
| ss_passives_0p8 | det_ripple_2f | −20.45 dB | ≤ −30 | I and Q ripples no longer cancel; detector 0.146 mW, OTA offset −3.6 mV |
| ss_passives_0p8 | ref_iq_error | −2.676 ps | ±2 | as at ss cold |
| ss_passives_0p8 | coarse_coverage | 2.5358 | ≥ 2.6 | bank against device capacitance |
| ss_passives_0p8 | ring_kvco | 0.4739 GHz/V | 0.8 to 1.25 | vsn 73.8 mV (120 to 127 elsewhere): footer likely out of saturation |
| ff_passives_1p2 | coarse_step | 6.962 % | ≤ 6.5 | bank C x 1.2 against the ff ring |
| ff_passives_1p2 | det_ripple_2f | −25.93 dB | ≤ −30 | passives against the transistor corner (0.082 mW, not compression) |
| tt_passives_0p8 | coarse_coverage | 2.5603 | ≥ 2.6 | bank against device capacitance (metal part x 0.8) |
| tt_passives_1p2 | ref_duty_i | 49.828 % | 49.9 to 50.1 | REF_I's trip against its input's level (R and C x 1.2) |
| tt_passives_1p2 | coarse_step | 6.619 % | ≤ 6.5 | bank C x 1.2 against the ring's device capacitance |

Thin there: det_kpdg 0.324 V/rad and ring_kvco 1.206 GHz/V at ff_passives_1p2, coarse_step
6.47 % at ff_hot_lowv; at tt_passives_0p8 det_ripple_2f −31.07 dB, det_kpdg 0.469 V/rad and
range_8g0 0.671; at tt_passives_1p2 lf_pole 25.38 MHz (limit 24.2). bias_startup and the
comparator's rows (offset, kickback, reference gap 0.096 to 0.185 mV) hold at every crossing run.

### The wire study

`make wires2x` reruns the block benches and the loop at tt with every local net's wire load at
0.15 fF and at 0.3 fF, and prints each row's margin side by side (the model bench is left out: its
rows are the real-number model's). The whole study was run once, in three parts, each in a clean
clone, and tabulated together with `python3 scripts/wires2x.py --tabulate --out DIR`:

- the block benches (mismatch, buffer, ring, refpath, bias_start, detector, comparator, divider)
  at both loads: `python3 scripts/wires2x.py --jobs 2 --bench mismatch,buffer,ring,refpath,bias_start,detector,comparator,divider`
  on a719043;
- the loop at 0.15 fF: `python3 scripts/wires2x.py --jobs 2 --points 2 --bench loop` on 0c02bf3
  (its 0.3 fF half counted 33 in one cycle of the check run at N = 32, where a 191 ps correction
  moved the clock by two output periods: item 50's one-edge step, mended in 66d54b0; the same
  record recounted by 66d54b0 gives 32 in all ten cycles);
- the loop at 0.3 fF again: `signoff sim signoff/quadlock.toml loop --corner tt -j 2 --at cwire=0.3e-15`
  on 66d54b0.

Between a719043 and 66d54b0 no file that a block bench reads changed (the loop bench, the jitter
budget's kick runs, which only the model uses, wires2x.py, tests and documents did), and the 0.15 fF
loop's check records recounted by 66d54b0 give the same counts. A margin is the distance to the
nearer limit in the row's unit, negative outside:

| row | at | limit | unit | value 0.15 fF | margin 0.15 fF | value 0.3 fF | margin 0.3 fF | flag |
|---|---|---|---|---|---|---|---|---|
| range_7g0 | temp=0 | 0.25 to 0.75 | of span | 0.6088 | 0.1412 | 0.5623 | 0.1877 |  |
| range_7g0 | temp=100 | 0.25 to 0.75 | of span | 0.6581 | 0.0919 | 0.6095 | 0.1405 |  |
| range_8g0 | temp=0 | 0.25 to 0.75 | of span | 0.5979 | 0.1521 | 0.5341 | 0.2159 |  |
| range_8g0 | temp=100 | 0.25 to 0.75 | of span | 0.6634 | 0.0866 | 0.5948 | 0.1552 |  |
| spur_fref | ndiv=28 | ≤ -35 | dBc | -72.31 | 37.31 | -86.73 | 51.73 |  |
| spur_fref | ndiv=32 | ≤ -35 | dBc | -61.09 | 26.09 | -62.33 | 27.33 |  |
| spur_2fref | ndiv=28 | ≤ -35 | dBc | -79.05 | 44.05 | -73.15 | 38.15 |  |
| spur_2fref | ndiv=32 | ≤ -35 | dBc | -77.29 | 42.29 | -80.4 | 45.4 |  |
| spur_4fref | ndiv=28 | ≤ -35 | dBc | -102.4 | 67.4 | -86.12 | 51.12 |  |
| spur_4fref | ndiv=32 | ≤ -35 | dBc | -76.43 | 41.43 | -77.73 | 42.73 |  |
| phase_error | ndiv=28 | ≤ 25 | ps | 1.769 | 23.231 | 1.885 | 23.115 |  |
| phase_error | ndiv=32 | ≤ 25 | ps | 1.723 | 23.277 | 1.968 | 23.032 |  |
| phase_error_mismatch | - | ≤ 25 | ps | 92.91 | -67.91 | 94.017 | -69.017 | negative at both |
| lock_tt | ndiv=28 | ≥ 1 | flag | 1 | 0 | 1 | 0 |  |
| lock_tt | ndiv=32 | ≥ 1 | flag | 1 | 0 | 1 | 0 |  |
| lock | ndiv=28 | ≥ 1 | flag | 1 | 0 | 1 | 0 |  |
| lock | ndiv=32 | ≥ 1 | flag | 1 | 0 | 1 | 0 |  |
| power | ndiv=32 | ≤ 20 | mW | 1.4219 | 18.578 | 1.4291 | 18.571 |  |
| duty_low | ndiv=28 | ≥ 48 | % | 49.242 | 1.242 | 49.236 | 1.236 |  |
| duty_low | ndiv=32 | ≥ 48 | % | 48.981 | 0.981 | 49.013 | 1.013 |  |
| duty_high | ndiv=28 | ≤ 52 | % | 50.88 | 1.12 | 50.893 | 1.107 |  |
| duty_high | ndiv=32 | ≤ 52 | % | 50.789 | 1.211 | 50.8 | 1.2 |  |
| model_settle | ndiv=28 | ≤ 20 | % | 9.09 | 10.91 | 0 | 20 |  |
| model_settle | ndiv=32 | ≤ 20 | % | 0 | 20 | 0 | 20 |  |
| model_overshoot | ndiv=28 | ≤ 20 | % | 51.97 | -31.97 | 90.18 | -70.18 | negative at both |
| model_overshoot | ndiv=32 | ≤ 20 | % | 77.46 | -57.46 | 43.25 | -23.25 | negative at both |
| model_fine | ndiv=28 | ≤ 2 | LSB | 0 | 2 | 0.031 | 1.969 |  |
| model_fine | ndiv=32 | ≤ 2 | LSB | 0.062 | 1.938 | 0 | 2 |  |
| fom | ndiv=32 | ≤ -218 | dB | -230.36 | 12.36 | -230.37 | 12.37 |  |
| spur_2fref_stretch | ndiv=28 | ≤ -45 | dBc | -79.05 | 34.05 | -73.15 | 28.15 |  |
| spur_2fref_stretch | ndiv=32 | ≤ -45 | dBc | -77.29 | 32.29 | -80.4 | 35.4 |  |
| coarse_step | - | ≤ 6.5 | % | 6.392 | 0.108 | 6.194 | 0.306 |  |
| coarse_coverage | - | ≥ 2.6 | ratio | 2.6444 | 0.0444 | 2.5664 | -0.0336 | NEGATIVE at 0.3 fF |
| fine_span | - | ≥ 16 | % | 20.804 | 4.804 | 20.264 | 4.264 |  |
| fine_rule | - | ≥ 0 | % | 5.02 | 5.02 | 4.877 | 4.877 |  |
| fine_monotonic | - | ≥ 0 | LSB | 1.035 | 1.035 | 3.21 | 3.21 |  |
| ring_kvco | temp=0 | 0.8 to 1.25 | GHz/V | 1.1236 | 0.1264 | 1.1116 | 0.1384 |  |
| ring_kvco | temp=100 | 0.8 to 1.25 | GHz/V | 0.9422 | 0.1422 | 0.937 | 0.137 |  |
| ring_power | - | ≤ 2 | mW | 0.4585 | 1.5415 | 0.4586 | 1.5414 |  |
| drift_hold_7g0 | temp=0 | 0.0627 to 0.9412 | of span | 0.6581 | 0.2831 | 0.6095 | 0.3317 |  |
| drift_hold_7g0 | temp=100 | 0.0627 to 0.9412 | of span | 0.6088 | 0.3324 | 0.5623 | 0.3789 |  |
| drift_hold_8g0 | temp=0 | 0.0627 to 0.9412 | of span | 0.6634 | 0.2778 | 0.5948 | 0.3464 |  |
| drift_hold_8g0 | temp=100 | 0.0627 to 0.9412 | of span | 0.598 | 0.3432 | 0.5341 | 0.4071 |  |
| ref_iq_error | - | -2 to 2 | ps | 0.79287 | 1.2071 | 0.48697 | 1.513 |  |
| ref_skew_i | - | ≤ 1 | ps | 0.2531 | 0.7469 | 0.34501 | 0.65499 |  |
| ref_skew_q | - | ≤ 1 | ps | 0.24181 | 0.75819 | 0.24919 | 0.75081 |  |
| ref_duty_i | - | 49.9 to 50.1 | % | 49.936 | 0.0359 | 49.942 | 0.0419 |  |
| ref_duty_q | - | 49.9 to 50.1 | % | 49.941 | 0.0412 | 49.946 | 0.0459 |  |
| vmid_ripple | - | ≤ 0.1 | mV | 0.002457 | 0.097543 | 0.002892 | 0.097108 |  |
| bias_startup | - | ≥ 1 | pass | 1 | 0 | 1 | 0 |  |
| det_ripple_2f | - | ≤ -30 | dB | -56.493 | 26.493 | -56.728 | 26.728 |  |
| det_kpdg | - | 0.32 to 0.5 | V/rad | 0.40639 | 0.086386 | 0.40615 | 0.086153 |  |
| det_g_ratio | - | 0.86 to 0.89 | ratio | 0.87427 | 0.014271 | 0.87427 | 0.014271 |  |
| lf_pole | - | ≥ 24.2 | MHz | 36.496 | 12.296 | 36.48 | 12.28 |  |
| ota_offset | - | ≤ 6 | mV | 40.007 | -34.007 | 40.007 | -34.007 | negative at both |
| det_shift_refi | - | -0.5 to 0.5 | ps/ps | 0.1663 | 0.3337 | 0.15385 | 0.34615 |  |
| det_shift_refib | - | -0.5 to 0.5 | ps/ps | 0.16627 | 0.33373 | 0.15383 | 0.34617 |  |
| det_shift_refq | - | -0.5 to 0.5 | ps/ps | 0.21487 | 0.28513 | 0.21065 | 0.28935 |  |
| det_shift_refqb | - | -0.5 to 0.5 | ps/ps | 0.21489 | 0.28511 | 0.21067 | 0.28933 |  |
| det_shift_divi | - | -0.5 to 0.5 | ps/ps | -0.1714 | 0.3286 | -0.15891 | 0.34109 |  |
| det_shift_divib | - | -0.5 to 0.5 | ps/ps | -0.17143 | 0.32857 | -0.15893 | 0.34108 |  |
| det_shift_divq | - | -0.5 to 0.5 | ps/ps | -0.17892 | 0.32108 | -0.17816 | 0.32183 |  |
| det_shift_divqb | - | -0.5 to 0.5 | ps/ps | -0.17891 | 0.3211 | -0.17815 | 0.32185 |  |
| cmp_offset | - | -1 to 1 | mV | 0.00061035 | 0.99939 | 0.00061035 | 0.99939 |  |
| cmp_kickback | - | ≤ 0.2 | mV | 0.0091119 | 0.19089 | 0.0074104 | 0.19259 |  |
| cmp_vref_gap | temp=0 | -0.5 to 0.5 | mV | 0.1151 | 0.3849 | 0.1012 | 0.3988 |  |
| cmp_vref_gap | temp=100 | -0.5 to 0.5 | mV | 0.2281 | 0.2719 | 0.2163 | 0.2837 |  |
| div2_duty | - | 49 to 51 | % | 49.978 | 0.9777 | 50.584 | 0.4164 |  |
| div78_duty_n28 | - | 49.8 to 50.2 | % | 49.954 | 0.154 | 50.022 | 0.1776 |  |
| div78_duty_n32 | - | 49.8 to 50.2 | % | 49.969 | 0.1688 | 50.025 | 0.1749 |  |
| div_iq_n28 | - | -2 to 2 | ps | 0.13405 | 1.866 | -1.4125 | 0.5875 |  |
| div_iq_n32 | - | -2 to 2 | ps | 0.13206 | 1.8679 | -1.0243 | 0.9757 |  |
| div_compl_skew | - | ≤ 1 | ps | 0.74083 | 0.25917 | 1.0388 | -0.03883 | NEGATIVE at 0.3 fF |
| div2_fmax | - | ≥ 16 | GHz | 34 | 18 | 40 | 24 |  |
| div78_fmax | - | ≥ 8 | GHz | 30 | 22 | 22 | 14 |  |
| div_restart | - | ≥ 1 | pass | 1 | 0 | 1 | 0 |  |
| clk_out_edge | ndiv=28 | ≤ 20 | ps | 10.692 | 9.308 | 10.796 | 9.204 |  |
| clk_out_edge | ndiv=32 | ≤ 20 | ps | 10.721 | 9.279 | 10.809 | 9.191 |  |

Tabulated by `python3 scripts/wires2x.py --tabulate --out DIR` on 1abd351 over the three parts'
folders. Two margins turn negative at 0.3 fF, both listed in `signoff/pending` and not mended:
coarse_coverage (2.644 to 2.566 against 2.6: the wire capacitance on the ring's nodes narrows
each band) and div_compl_skew (0.741 to 1.039 ps against 1 ps). The rows negative at both loads
are the pending spec rows (phase_error_mismatch, ota_offset, model_overshoot). The loop locked at
both N and both loads; its static phase error moves by 0.1 to 0.25 ps and power by 0.5 %. The
earlier single-bench trials (ring on the first-cut banks, divider and refpath before their real
neighbours) are superseded by this run.

### Still open

- The loop's static phase error on the new cells: 30.5 ps (ss, N = 28) and 60.1 ps (tt, N = 32)
  in runs made before the 60-cycle ring count and the VREF_LF preset (items 5 and 26); not rerun.
  The ss parked deck also read the loop's ring 12.5 MHz (0.18 %, about 1.2 fine LSB) fast of the
  ring bench at the same codes.
- The model gave no figures at tt, N = 32: "band 0: period not rising with the fine code" (the
  ring bench's count at band 0, fine 0, 11.84 GHz against 14.02 GHz at fine 32, is wrong; the
  check stays).
- The fine LSB on the 8 GHz band is 0.131 to 0.141 % at tt and 0.26 % at ss 0 C (0.19 % before):
  the sigma-delta's share of the jitter grows with it.
- ref_duty_i misses 50 ± 0.1 % at the temperature crossings by hand (ss 0 C 49.81 %, ff 100 C
  50.20 %); the drawn buffer already missed ff 100 C.
- det_ripple_2f at ss 100 C has 3 to 4 dB of margin (−34.2 dB): bias_cgm's vbp and vbn units
  differ by +1.4 % at ss and −1.3 % at ff.

## CI time and the loop's two runs

The clean-clone `.ci/run` of f2af24e did not finish within CI's 7,200 s. Where its time went, read
from the file times of the sign-off run of a5f406d (build/signoff/quadlock/spec/*/): the six loop
runs took 50 to 55 minutes each (the codes 423 to 639 s, an 82-cycle transient of 165,000 to
175,000 points at 15 to 17 ms a point, and the model's extraction, 34 minutes, in a second process
beside it); the ring bench about 20 ngspice runs one after another (9 to 16 minutes a point, nine
points); the model bench about 100 single ring runs one after another (13 to 22 minutes a
corner); the mismatch bench 19 to 39 minutes a corner; and after the spec stage each planted
fault reruns its row's bench at the three corners one after another (`-j 1`): fine_msb_open the
ring bench, standby_clears_fine the model bench (30 to 60 minutes).

34. **The loop bench: one transistor run per corner did not fit.** Beside its time, four of its
    six runs failed DR-19's lock test only because the step level still rose inside the window
    (item 31). Fix (354d4e6 to a8c6a57): the specification's two runs. The *settling run* is the
    loop deck with ring_core, its banks, out_buf and the three dividers as phase-domain cells
    (spice/behav/phase/), every other block (ref_ppf, ref_buf, qspd, ota, loop_filter, cmp_sa,
    bias_cgm) on transistors and the logic co-simulated; the ring's frequency is a table over the
    fine code times a table over VCTRL, fitted at the run's corner and band from nine runs of the
    ring bench's loaded vco (codes -2 to +2 about the preset; VCTRL -80 to +160 mV). The ring's
    phase is held as its deviation from N f_ref's ramp on a 1 pF integrator (never whole: at
    reltol 1e-3 thousands of cycles lose whole cycles); DIV_I and DIV_Q are tanh edges of the
    phase. DR-19's lock test, the spurs (the ring's edges where its phase passes whole cycles),
    the phase error and the model comparison come from it. The *check run* is ten reference
    cycles on the whole transistor deck, started from the settling run's fine code, level and
    phase and aimed 60 ps late: it must count N clk_out cycles in each reference cycle and take
    the offset out with the right sign (VCTRL moving the way that speeds a late divider);
    power comes from it. `locked = 1` only when all three hold. The old single run stays as
    `quadlock.py loop whole`. Working run, tt, N = 32 (loaded machine): codes 104 s, fit 110 s,
    settling run 225,218 points at 5.38 ms (1,214 s), locked at level 8 from cycle 63 (window
    3.92 ps), phase error +1.72 ps, spurs -67.8 / -65.9 / -75.1 dBc; check run 51,043 points at
    10.28 ms (525 s): 32 cycles in each, offset +62.0 -> -1.6 ps, VCTRL +26.1 mV, 1.422 mW;
    32.6 minutes in all against 52 to 55.
35. **The settling run keeps a 2 ps step ceiling.** With 5 ps or more it stopped with "timestep
    too small" at ref_buf's edges (1.80 ns at 20 ps, 2.38 ns at 10 ps, 2.88 ns at 7 ps, 18.9 ns at
    5 ps); gear, itl4 = 60, rshunt, cshunt and reltol = 1e-4 stopped at the same edges, and
    breakpoints about each edge cut the step to 0.74 ps. The reference-path bench's own deck
    (refpath.sp of the a5f406d run, no logic) stops the same way at 36 to 49 ps with a 10 or 20 ps
    ceiling ("trouble with node ref"), with trtol = 1, tstep 0.1 ps, xmu = 0.4, gear or gmin =
    1e-10, and runs with 2 ps: the transistor blocks, not the phase cells or the logic, set it.
    So the settling run saves only the devices it leaves out (5.4 against 10.3 ms a point). Open.
36. **The settling run stops at 480 ns** (cause and fix: item 49). Three runs (tt and ss, 130 cycles) stopped with
    "timestep too small" at 479.9 to 480.2 ns, after 240,191 to 240,246 points, on a DIV_Q or
    DIV_I source of the phase divider (or the logic's bridge on ota_en), whatever the edge rate or
    the lines' loads; the phase cells alone run 600 ns, and the co-simulated logic alone (the
    co-simulation's smoke deck at a 2 ps ceiling) ran 700 ns and 357,564 points without a stop.
    Cause not found. The settling run is 100 cycles (450 ns), which locks at tt, N = 32 (level 8
    from cycle 63) but not at ss, N = 28, where the level reaches 8 only at cycle 93 (working
    run to 480 ns). Open: found, the settling run can run the ~125 cycles that ss needs. A
    mechanism that fits, not tested: the phase cells' sources are functions of `time` and of a
    phase in whole cycles (about 3,000 at 480 ns), whose rounding grows with the run; once a step
    is cut to a femtosecond, the gate capacitors' currents C dV/h from that rounding pass abstol
    (1 pA), so the cut steps never converge. Tried: the phase wrapped modulo 224 cycles (a
    multiple of both divide ratios, wrapping at 112 so that the held phase before the release
    does not sit on a wrap) in a scratch clone of 1c78bf7, ss, N = 28, 130 cycles: it stopped at
    the same 480.194 ns after the same 240,246 points on the same source, so the phase's size is
    not the cause (a wrap at 0 stopped at 32 ns, the held phase flipping across it).
37. **Registers that reset only on a reset edge.** The first settling runs showed the lock flag
    at the bridge's unknown level from its first rise (cycle 96). Cause: qlk_lock's watchdog
    registers, clocked by DIV_I with an asynchronous reset on negedge rst_n, saw no falling edge
    (rst_n held at 0 V from time 0 under d_cosim) and no DIV_I edge during reset (the phase
    divider does not toggle while the supply ramps, the transistor one does). Fix (2a4fa36, the
    bench): rst_n starts high and falls at 40 ps. In silicon an asserted reset holds them; the
    logic would not depend on the simulator's edge if those registers also took a reset clocked
    by the reference domain (not made).
38. **The phase divider through 200 ohm rang.** DIV_Q alternated by +-80 uV from step to step
    under trap with 200 ohm into qspd's gates (0.2 ps). Fix: the sources drive the gates directly.
39. **The check run miscounted a correction.** Fixed count windows (half an output period from
    the first edges) read 33 in the last cycle at tt, N = 32, where the correction moved clk_out by
    66 ps, more than half an 8 GHz period. Fix (76b89a2): each reference cycle is counted from the
    clock edge nearest its reference edge to the one nearest the next.
40. **A failed loop bench left its model running.** The interpreter waited for the process pool
    at exit: minutes of two cores after a failure. Fix: the pool's worker is ended when the bench
    returns; the model's process beside the loop takes one core (6252b6d).
41. **Ring and model benches one run after another.** Fix (7d2a314): independent ngspice runs go
    side by side, at most three at once, each on one thread (common.side_by_side, common.slot);
    one ring a deck (a deck of eight rings cost about 18 single rings: every ring's edges cut the
    shared step); each batch takes its step and length from frequencies measured before it, so no
    result depends on how many run at once (a test compares every deck and result at one and
    three). Working runs at tt: ring bench 11:22 -> 3:39, model bench 25:51 -> 7:23, ring.find_codes
    7:10 -> 1:56; every figure equal but f_band0_ghz 11.4308 -> 11.4309 (tt) and coarse_step_min
    5.959 -> 5.958 % (ff), a single-ring deck's grid.
42. **Differences of two frequencies on two time grids.** Splitting the Kvco pair and the carries
    into single decks moved kvco_ghz_per_v 1.0795 -> 1.0793 and fine_carry_min_lsb 1.035 ->
    1.036 at tt: on two grids the grids' errors (about 1e-5 of f) no longer cancel. Fix: those two
    stay on one deck (one_deck=True), as does the jitter budget's Kvco pair (6252b6d).
43. **The mismatch bench spent its time on operating points and step caps.** At tt 778 s of its
    1,835 s went on 53 chains in one deck (175 s of it gmin stepping at the operating point), 435 s
    on reference edges at a 1 ps cap, 221 s on OTA sweeps each started from scratch (the corner's
    own temperature swept twice at ss and ff), 215 s on a 4 ns settle cycle where 2 ns settles,
    181 s on comparator steps with gmin stepping. Fix (dbf67f3): every copy starts from the
    nominal's operating point (.nodeset), the chains at a 40 ps cap in two decks (on a 12-chain
    deck 10, 20 and 40 ps gave the same balances within 0.7 fs), reference edges at 2 ps (every
    edge shift within the printed 0.1 ps of the 1 ps run), one OTA deck a gsel and each
    temperature once, the divider read after one clock cycle, the comparator's rest before
    zeroing 0.1 ns. 454 / 449 / 301 s of CPU at tt / ss / ff (loaded machine); phase_error_3sigma
    92.88 -> 92.91 ps (tt), 86.58 -> 86.44 ps (ss), ota_offset unchanged to the digit.
    At ff the 2 ps cap first stopped at the bench's own detector-gate load, which had no
    capacitance: 0.1 fF added there.
44. **The reference share may read a few percent high.** In cycles 3 to 5 of one tt run ref_buf's
    first-stage N1n and N1p still moved 0.8 and 0.7 ps a cycle (under 0.1 ps for every other
    device): each unit starts from the nominal's rest point, and those two shift their stage's
    self-bias, which settles with a 10 ns time constant; extrapolated, 5 to 12 % of their shifts
    are left, and they carry most of the reference share. Not mended: each unit from its own
    operating point (26 small runs) is the likely fix (one of all 26 together did not converge).
45. **A stale pending row fails the sign-off.** A pending row whose item passes is itself a
    failure ("nothing fails under the pending row ...: remove the row"), seen by adding one to a
    scratch clone's list. So signoff/pending is written from a whole run of the same commit.
46. **Bench time budgets set from runs on a quieter machine.** In the clean-clone run of 6252b6d
    three of the buffer bench's six runs passed its 15-minute time-out (the others took 10 to 11
    minutes) and the mismatch bench took 15 to 16 of its 20: under the whole run's load (a load
    average of 13 to 20 on 8 cores, each ring and model bench running three simulators) a bench
    runs two to three times slower than alone, and a time-out voids the spec check (ERROR). Fix
    (2d6b52e): buffer and mismatch 40 minutes, loop 120 (its runs took 38 to 65). The buffer's
    three missing points ran afterwards with `signoff sim` on a clone of the same commit.
47. **The two runs in the clean-clone sign-off run of 6252b6d.** The settling run's lock test
    passed at tt, N = 32 (window 3.92 ps at level 8) and ff, N = 28 (2.40 ps), and both check runs
    counted N in each of their ten cycles and corrected with the right sign (offsets +62.0 ->
    -1.6 ps and +63.9 -> +2.3 ps; VCTRL +26.1 and +24.3 mV); phase error 1.723 / 4.129 ps, spurs
    -67.78 / -65.89 / -75.12 dBc and -67.93 / -68.06 / -93.67 dBc (f_ref, 2 f_ref, 4 f_ref),
    power 1.422 mW at tt, N = 32, model settle 0 / 0 %, overshoot 75.35 / 15.76 %, fine 0.062 /
    0.000 LSB. It failed, with the step level still changing in the window, at tt, N = 28
    (3.91 ps, levels 6 to 8), ss, N = 28 (8.04 ps, 5 to 8), ss, N = 32 (9.33 ps, 6 to 8) and ff,
    N = 32 (1.81 ps, 7 and 8): every one had settled in phase, and each needs the longer settling
    run that item 36 stops. A settling run took 1,850 to 2,011 s (225,134 to 225,224 points at
    8.2 to 8.9 ms), a check run 1,152 and 1,359 s (51,048 and 52,966 points at 22.5 and 25.6 ms).
48. **The planted faults' reruns left most cores idle.** In the run of 6252b6d the fault stage took
    2,105 s, nearly all of it standby_clears_fine's three model benches one after another at three
    simulators each (the ff one 20 minutes, the machine's load falling below 3). Fix (f748f54): a
    bench takes up to six simulators while the load average leaves cores idle, three otherwise.
    `python3 scripts/quadlock.py model --corner ff` on a clone of 69e04c3 on an idle machine: 6:57
    of wall time (29 min of CPU), every figure equal to that run's (jitter_rms_ps 2.4690, relock_us
    0.9680, coldstart_us 4.0960, jtf_bw_mhz 15.590).
49. **The 480 ns stop was XSPICE's breakpoint spacing against a double's.** In ngspice with XSPICE
    two breakpoints are kept apart when they are at least 10 delmin apart, and delmin is 1e-11 of
    the step ceiling: 2e-22 s at 2 ps. A double's spacing at a time t is 2^-52 t; past 476.8 ns
    (2^-21 s) it is 1.06e-22 s, so breakpoints about two spacings apart still count as two. The
    log's last step, 2.5e-24 s at 480.194 ns, is 1.6e-22 s (about 1.5 spacings) cut by 8 twice,
    below delmin: read so, a step between two such breakpoints did not converge, and DIV_Q's
    source, named in the log, is where it fell (a wrapped phase stopped at the same point). Fix
    (c66c804): the settling run sets `minbreak=1e-16` (0.1 fs, what ngspice takes without XSPICE)
    and runs 130 cycles; its record is written at 12 digits (`set numdgt=12`), since steps of under
    a femtosecond before a breakpoint printed as one time at 9. Runs in scratch clones of c66c804
    with 130 cycles at 2 ps, model left out: ss, N = 28 (285,164 points, window 6.84 ps), ss,
    N = 32 (285,157, 7.61 ps, phase error 1.04 ps) and tt, N = 28 (285,204, 3.83 ps) passed the
    lock test at level 8, where 100 cycles had failed with the level still changing.
50. **The nearest output edge changed sides.** The check run at ss, N = 28 of that trial counted
    28, 28, 28, 28, 29, 28, ... while its phase error moved smoothly from +60 to -8 ps: the
    offset of the nearest clk_out edge from the REF_I edge crossed half a 7 GHz period (71 ps) as
    the correction moved the clock, and the nearest edge jumped to the next one. Fix (fb80e39):
    the nearest edge is followed from cycle to cycle; where its offset jumps by more than half an
    output period the edge beside it is taken, so a phase that moves by less than half a period a
    cycle is counted right while an output cycle more or less in a reference cycle is still
    counted (tests both ways at N = 28 and 32). The same record recounted: 28 in all ten cycles.
    Read again at the stop's review: counted in reference cycles, a count that follows the phase
    (66d54b0 steps by as many periods as the offset jumped) reads N wherever the clock's phase
    slews, so it no longer says what the divider did, and a divider that counts N + 1 once, with
    the clock unchanged, read N in every reference cycle (a test made so passed on that code).
    Since then the check run counts clk_out's edges in each DIV_I cycle (DIV_I's edges are the
    reference edges plus their phase errors): the divider's own count, which a slewing phase does
    not move; that the phase error shrinks with no slip is the correction's part. All sixteen check
    records at hand (the sign-off run of 6387f7f, the two signoff sim runs at 3 ps, the wire study)
    recounted this way give N in each of their ten cycles.
51. **A 3 ps step ceiling.** At 3 ps the settling run at tt, N = 32 (100 cycles) gave the 2 ps
    run's figures (window 4.02 against 3.92 ps, phase error 1.64 against 1.72 ps, spurs within
    0.2 dB) on 150,251 points instead of 225,224, and with 130 cycles ss, N = 28 and 32 and tt,
    N = 28 passed the lock test (windows 6.94, 7.60 and 4.12 ps, about 190,200 points each), but
    both ff runs stopped at 8.24 ns ('timestep too small', before the release) and a 4 ps tt run
    at 0.12 ns. The ceiling stayed 2 ps at every corner (ca8ae4b) for the sign-off run of 6387f7f,
    where 130 cycles cost 285,000 points, 26 % more than 100, and the whole .ci/run took 8,154 s
    (item 53) with the wire study's runs beside it; taken out, the estimate is still near CI's
    7,200 s. So after
    that run the ceiling is 3 ps at tt and ss and 2 ps at ff (a ceiling by corner, for a cause at
    ff not found): about 95,000 points fewer in each of four settling runs. The check runs start
    from the same presets at 3 ps as at 2 ps (the same fine code, level and release in the trial
    runs at ss, N = 28 and 32 and tt, N = 28), so only the settling run's own figures move. Not
    run in a whole sign-off run; `signoff sim ... loop` at tt and at ss on 6121bd7 locked at all
    four points with power equal to the 2 ps runs' and the other figures within 0.1 ps and 0.7 dB
    (README, Results).
52. **The model bench's longest chain was two kick runs.** On idle cores the ring's impulse
    sensitivity runs (one transient of four vcos and one of five, each kicked copy beside a
    reference copy) took 275 and 340 s of a 413 s bench. Its step is fixed, so a run's time goes
    with its copies: the kicked copies now run in four groups of one or two beside their own
    reference (0c02bf3), about 0.6 of the longest run for 11 copies' simulator time instead of 9.
53. **The two runs in the clean-clone sign-off run of 6387f7f.** With 130 cycles every settling
    run passed the lock test at level 8 (windows 3.83 / 3.92 ps at tt, N = 28 / 32, 6.84 / 7.61 ps
    at ss, 2.03 / 1.81 ps at ff) and every check run counted N in each of its ten cycles and
    corrected with the right sign (offsets +59.5 to +68.0 ps, -10.9 to +2.4 ps after ten cycles,
    VCTRL +21.4 to +26.1 mV). Phase error 0.47 to 4.05 ps, spurs -61.1 dBc (f_ref, tt, N = 32) or
    lower, model settle 0 to 9.1 % and fine 0 to 0.28 LSB. model_overshoot missed at tt and ss
    (item 54). A settling run took 2,416 to 2,654 s (285,157 to 285,287 points at 8.5 to 9.3 ms), a
    check run 814 to 963 s, a whole loop bench 3,945 to 4,383 s, with the wire study's loop runs
    on the same machine for most of the spec stage.
54. **The model is better damped than the transistors after a phase step.** In that run the
    settling run overshot by 6.0 / 1.3 % of the 200 ps step at tt (N = 28 / 32) and 8.8 / 9.3 %
    at ss, the model by 2.9 / 0.3 % and 5.1 / 5.4 % (about 7 ps less at ss); at ff both were
    within 0.3 % (errors 12.4 and 19.0 %, met). Settling time agreed within a cycle everywhere. A
    loop delay or a pole that the model lacks would do this; not analysed, no attempt made.

## CI within 60 minutes, and the logic's flow

The clean-clone `.ci/run` took 79 min 43 s on an otherwise idle 8-core machine (582 minutes of
CPU, up to 21 simulators at once). The cuts below were each made on one bench at one corner, with
the machine shared by other working runs, so their CPU figures are user and system seconds from
`/usr/bin/time` and their wall times are not comparable; point and Newton-iteration counts, which
do not depend on the load, back the larger claims. Every figure named was compared before and
after at that corner; the whole run's before and after is in the README.

55. **More simulators than cores.** signoff runs benches side by side and each bench started up to
    three simulators of its own (six on idle cores), so the machine carried up to 21 at once.
    Fix: every simulator the project starts takes one of the machine's cores first
    (`common.Cores`, one lock file a core under the temporary folder, shared by every bench
    process; a lock dies with its process), the loop bench's runs and its model side ahead of
    other waiters; a bench may take as many simulators as there are cores while cores are idle.
    The CPU of each simulator process (user and system, from the kernel at its end) goes into its
    folder's `simulators.tsv`, the bench's own Python beside it; `scripts/cputime.py` adds them up
    by bench and point from a sign-off run's folder, and `make test` prints that table.
56. **The loop's codes searched all sixteen bands.** `ring.find_codes` measured fine 128 on every
    band before searching: 22 runs, 111,000 to 152,000 points, 311 to 548 s of CPU. Fix (f6208cc):
    only the bands about the target, then `ring.search` with the others as NaN (a re-centring onto
    one falls back to the whole table): 8 or 9 runs, 30,000 to 37,000 points, 82 to 142 s. The
    codes equal the whole table's at the four points compared (ss 1/168, tt 5/156, ff 13/169 and
    11/164 at N = 28, 32, 28, 32). The ring bench's own `find_codes` (for `make budget`) got the
    same cut another way (item 60); run side by side on the merged code at all six points, the two
    agree (tt 7/157, ss 0/126 at the two points not compared above) but at ff, N = 32, where the
    ring bench's gives 11/163, one code off the whole table's, so the loop keeps its own search.
57. **The ring bench's step follows the runs before it.** Its step comes from a guess of f that
    depends on which codes already ran in the process: at tt, 8 GHz the same codes read 0.014 to
    0.018 % apart at 2.275 and 2.5 ps. So the loop's fit does not reuse the search's runs; its nine
    runs now go side by side. At tt, N = 32 that moved code 158's fit point from 7.97859 to
    7.98003 GHz and the settling run's figures by at most 0.03 ps (window 3.94 against 3.92 ps,
    phase error 1.681 against 1.651 ps, spur at f_ref -61.08 against -61.11 dBc).
58. **The check run spent 45 % of its points before its release.** At ss, N = 28, 23,141 of 51,048
    points came before the release at 46.2 ns. Fix (d404d40): the reference starts at 180°, the
    reset ends at 1 ns and the bias settle is 7 cycles (the override's last write lands on the
    sixth edge; 6 starts a band search, shown by an Icarus bench in tests/cases), so the release
    comes on the eighth edge at 30 ns and the run ends at 84 ns: 42,051 points, every figure and
    the ten cycles' counts equal (28 in each, offset +61.5 -> -8.2 ps against +59.6 -> -8.0 ps).
    Tried and dropped: ref_ppf and ref_buf started from the settling run's end (`wrnodev`); under
    the supply ramp REF_I then settled more slowly than from the trip-point presets. Reverted
    (f45265a): in the clean-clone run of ee4cc72 both ff check runs stopped with "Timestep too
    small" at 29.8 ns, just before the new release at 30 ns, on the logic's output bridge
    (aqlk_out), so the ff loop points gave no figures; the cut had been run at ss and tt only. The
    check run is again the one of 6387f7f (2 reset and 8 bias cycles, 51,000 points); cause at ff
    found and the cut restored later (items 73 and 74).
59. **The loop's model measured a whole ring table for a run at fixed codes.** `model.extract`
    with the loop's preset ran 59 ring runs; the step response and jitter transfer visit only the
    preset band, fine codes within ±1 of the preset and the corner's temperature (records
    byte-identical with every other table entry set wrong). Fix (8588388, 3513352): the preset
    band alone (20 runs), and at N = 32 no OTA transients at the N = 28 gain; the model's ring
    stops on a band, code or temperature its table does not hold, and its OTA on a gain whose
    curve it lacks. At ff, N = 32 the extract went from about 980 to 435 s of CPU. At tt, N = 32
    the loop then waited 753 s after its check run for the jitter's kick runs on the model side's
    one core: the model side now takes three simulators (first to free cores).
60. **The ring bench's temperature ends ran the corner's whole search again.** A run at a
    temperature end other than the corner's own ran all 16 bands at fine 128, which no row reads
    there, and each hold's fine code at the other end started from new end-code runs. Fix
    (4f89332): only the bands about the two targets, each on its half-table's step and length,
    and the hold from the band's curve scaled through its fixed-code run. tt, 0 °C: 179,000 ->
    92,000 points, 425 -> 265 s of CPU, every figure equal; ss, 0 °C and ff, 100 °C equal to the
    README but drift_hold_8g0 at ff, 100 °C 0.6412 -> 0.6413 (its two codes now run in different
    pairs). At tt's own 25 °C, where the range, Kvco and hold rows are not stated, only the 8 GHz
    search runs (the carries, LSB and power stand on it): 551 -> 384 s, the figures still printed
    equal (fine_pos_7g0, kvco and the holds are no longer printed there).
61. **The comparator bench ran every part at all nine points.** The offset, delay and kickback rows
    are judged at the corner's own temperature, cmp_vref_gap only at 0 and 100 °C. Fix (55f8651):
    each run does what its temperature judges. tt: 239 -> 75 s; tt, 0 °C: 186 s, vref_gap
    0.1151 mV as before.
62. **The divider's 2 ps cap on the f_max runs is needed.** 50 steps an input period (10 ps at
    2 GHz) stopped div78_tspc's 2 GHz run with "Timestep too small" at 0.524 ns on node ck (tt).
    Not changed.
63. **The model bench's CPU by part.** At ff (a307b22, load about 8): 2,075 s of CPU: kick runs 840 s
    (4 runs), ring table 696 s (72 runs), detector transients 423 s (36 runs, two at ff rerun at
    5 ps), comparator offset search 49 s, Verilator build 39 s, six model runs 6.4 s. Each kick run
    carried its own reference copy, 11 copies for 7 kicked nodes; all runs have the same time
    points, and their references agree to 0.1 fs a crossing. Fix (800943f): one reference copy,
    three runs of 3, 3 and 2 vcos: 840 -> 652 s, jitter 2.4689 ps and every term equal (ring
    0.8107 -> 0.8108, bias 2.1520 -> 2.1519 ps). Fewer kicks (16), a shorter gap and settle, or 100
    steps a cycle each moved the bias term by 0.5 to 1 % (jitter 2.449 to 2.459 against 2.469 ps):
    not taken. The ring-table runs are 14 % longer on average than their count needs, as
    `ring._guess` bounds them at 0.8 and 1.2 of the tt curve: open.
64. **Copies in one deck iterate as often as the worst.** The buffer bench ran the nominal and its
    30 seeds as 31 free-running vcos (7.59 to 8.44 GHz) in one deck: 2,398 points, 11,989 Newton
    iterations and 372 s, against 8,899 iterations and 6.1 s for the nominal alone, since every
    point iterates each copy until the slowest converges. Fix (8d0d081): one copy a deck, side by
    side, a deck that stops rerunning alone at 2/3 of the step: tt, N = 32 360 -> 234 s of CPU, every
    figure equal to the printed digit (duty 48.98 / 50.79 %, edge 10.72 ps). In the mismatch bench
    a copy's time grew with its deck even at equal iterations (the divider 3.0 s a copy among 31,
    2.1 s alone); the OTA sweeps and dividers now go one a deck and the perturbed reference units
    four a deck beside their own reference (a997303, 216d53a): tt about 452 -> 370 s,
    phase_error_3sigma 92.91 -> 92.93 ps, the reference share +0.02 ps, ota_offset equal. Kept in
    one deck: the moved chains (split, the detector slope moved 0.25 %), the comparator (in decks of
    four the nominal's first decision, at its trip, went the other way) and the nominal-edge
    chains (no gain).
65. **The logic's flow spends most of its time in the detailed router.** `signoff sim` of the flow
    bench on a clean clone of 42c4851: 1,298 s of CPU, 938 s of it in the detailed router, whose
    passes left 611 -> 39 -> 29 -> 2 -> 2 -> 0 violations (the last pass 172 s for two). Lower
    placement densities (0.50, 0.40) and one-site padding did not shorten routing. Kept: the
    router on two threads holding two cores, every other step on one, `SKIP_REPORT_METRICS = 1`.
    With four routing threads the bench stalled holding three cores (the fourth waited for the
    load average to show an idle core): the bench fixes its simulators at two.
66. **The reset's release was timed into REF_CK_LATE.** rst_n's 800 ps budget after REF_CK against
    REF_CK_LATE 500 ps later gave -294 ps of recovery slack at slow on the late registers, and the
    flow added hold buffers on rst_n for DIV_I's removal checks. Neither is a real path: the
    sequencer holds div_en low through the 512 bias cycles after reset, so no DIV_I edge meets the
    release, and the late registers sample a stopped divider then. Fix: a false path from rst_n to
    clk_late and div_i, with that reason in the SDC.
67. **ORFS read no clock period.** ORFS takes ABC's period from the first `set clk_period N` or
    `-period N` in the SDC; a period written as a variable left clock_period.txt empty and ABC ran
    with no delay target. Fix: the SDC sets `clk_period 4000`.
68. **Two Liberty corners in one session mix arcs.** The fast library's XOR, XNOR and half-adder
    arcs find no match in the slow one (STA-1111 at every step), so the flow's own two-corner
    timing is not the figure. The bench times each corner in a session of its own
    (`flow/timing.tcl`) on the routed database with fresh RCX parasitics, propagated clocks and a
    5 % derate: slow 0.3451 / 0.0539 ns, fast 0.7938 / 0.0145 ns (setup / hold).
69. **The layout fault.** `DETAILED_ROUTE_END_ITERATION = 1` still runs two router passes and left
    39 violations in 873 s; 0 runs one pass, leaves 611 and costs 596 s, so the planted patch
    (`route_one_pass`) uses 0: `flow_drc` reads 611.
70. **Two benches ran their runs one after another.** In the clean-clone run of ee4cc72 the logic
    bench ran its fourteen builds and runs in turn (612 s wall for 453 s of CPU; under its planted
    fault acc_sign_inverted, 868 s, the fault stage's second longest point), and the divider bench
    its two chains and two f_max searches (330 s wall at tt, 904 s at ss under its fault, waiting
    for cores). Fix: both run their independent parts side by side on the bench's cores, each
    simulator still taking a core first; each logic bench under each simulator in a folder of its
    own. Working runs (machine loaded by other runs): the logic bench 182 s wall, failures = 0 with
    every bench's checks as before; the divider at tt gives every figure of the README's table to
    its last digit. CPU is unchanged: this shortens the stages' tails, not the floor.
71. **The ring bench ran ss at 100 C and ff at 0 C whole twice, and its runs lasted 1.45 times their
    count.** signoff runs a corner's own temperature twice where rows are stated at it: spec/ring/ss
    judges the coarse, span, carry and power rows, spec/ring/ss_temp_100 the range, Kvco and hold
    rows; each point ran all 44 runs (ff 47). A run's length came from the slowest point of its call
    and 0.8 of the tt curve (ss scaled by 0.62 against 0.69 measured): on average a run reached its
    last counted edge at 0.69 of its length, band runs at 0.43 to 0.80. Fix (fa6206a): each point
    reads which of signoff's points it is from its run folder's name and runs that point's rows; a
    folder of any other name (a working run, or another naming by signoff) runs every row, so a
    wrong reading costs CPU and never drops a figure. Each deck stops at its own point's bound: a
    curve whose fine bank adds the same period on every band, scaled through the corner's nearest
    run, with margins of 0.95 to 0.85 and 0.4 / 1.8 ns above 7 / 9 GHz for clk_out's late first
    edges (up to 1.52 ns at ss, 0 C, band 0, fine 0). A run up to any time is the same whatever its
    stop (the ss band 8 deck to 12.0 and to 24.75 ns gave every point equal); the step rule is
    unchanged. `signoff sim` of the ring at its nine points printed every figure equal to the
    ee4cc72 run's to the last digit: 1,310,884 -> 842,452 time points, 4,694 -> 2,974 s of CPU
    (ss_temp_100 893 -> 228 s, ff_temp_0 761 -> 307 s, ss 656 -> 439 s). Found, not changed: 8 of
    the 271 runs of that bench ran 36.6 to 44.1 steps a cycle against the 45 that `_guess`'s comment
    promises (ss fine-0 end runs of bands 0 and 1, the ss carry deck); mending it moves figures.
72. **The reference gap waited out VREF's time constant.** `vref_gap` averaged cycles 60 to 76 of
    one 76-cycle run from the unclocked operating point: 78,338 points and 213 s of CPU at tt, 0 C.
    VCTRL - VREF settles with VREF_LF's single time constant (28 kohm on about 2.4 pF: 45 ns at ff,
    70 ns at tt, 100 ns at ss) after a second mode of 10 to 13 ns, and that window was still
    1.6 uV (tt, 0 C) to 6.1 uV (ss, 100 C) short of the settled value. Fix (e2b5df2, e722f9c): 20
    settling cycles, then the means of VCTRL - VREF over three 4-cycle windows, extrapolated to the
    settle's end (Aitken's delta-squared); the run stops if the steps do not shrink towards one
    level or their time constant lies outside 30 to 150 ns. 32 cycles: 33,282 points, 86 s at
    tt, 0 C. Against the ends of 80- to 120-cycle runs: tt 0 C 0.11672 / 0.11670 mV, ss 0 C
    0.11205 / 0.11217, ss 100 C 0.24317 / 0.24319, ff 100 C 0.20740 / 0.20740; the same fit over
    cycles 60 to 76 gives the old figures within 0.08 uV at all six points, so the figure moves by
    the old window's settling error (0.1 to 6.1 uV, against a +-0.5 mV limit). Eight settling
    cycles with 8-cycle windows left 1.6 uV at ss, 0 C. Tried and dropped: VCTRL and VREF held by
    ideal sources for 12 cycles with the levels from the comparator's average pin currents through
    the filter's 2.8 and 28 kohm: VCTRL came out right, VREF 13 uV high at tt, 0 C (the
    comparator's current on VREF_LF changes by about 0.5 nA with the 0.1 mV gap). The comparator
    also reads signoff's point from its run folder as the ring bench does (item 71), so ss at
    100 C and ff at 0 C run each part once.
73. **The check run's shorter start stopped at ff at its release.** The wrapper releases the ring
    on the logic's whole picoseconds, while the analog time, summed from 2 ps steps, drifts off
    them (-5.7e-21 s at 29.8 ns). At ff both releases (29.817 and 29.926 ns) fell 5.7e-21 s after
    an accepted point; the output bridges forced a step that short, which did not converge
    ("timestep too small", timestep 2.5e-24, aqlk_out). Found by rerunning the stopped deck of the
    ee4cc72 run alone with numdgt 17 and eprint. Fix (3cd1db9): the shorter start of d404d40 back,
    with minbreak 0.1 fs in the check deck as in the settling run (item 49); the 2 ps ceiling is
    unchanged. ff, N = 28: 43,858 points, offset +62.1 -> +2.7 ps against +63.9 -> +2.4 on the
    reverted deck, power 2.0561 mW both. Item 58's open cause is this.
74. **The check run's register writes landed from the second edge.** The wrapper's five writes
    were registered and ended with the override enable, so the bias settle could not be shorter
    than 7 cycles. Fix (81ce49a): with the wrapper parameter `EARLY` the writes are on the port
    from the reset on, the control word first, and the bias settle is 4 cycles: the release comes
    on the fifth edge (18 ns) and the run is 72 ns (102 before d404d40). Check runs alone on the
    ee4cc72 settling records: ff, N = 28 52,966 -> 37,857 points (166,486 -> 123,212 iterations),
    ff, N = 32 53,041 -> 37,914, tt, N = 32 42,048 -> 36,048 (power 1.421887 -> 1.421837 mW),
    tt, N = 28 42,051 -> 36,051 (1.4028 -> 1.4027 mW), ss, N = 28 42,051 -> 36,052 (1.0849 ->
    1.0847 mW); N counted in each of the ten DIV_I cycles with the right sign at all five. The
    settling run keeps the old writes (its wrapper output under Icarus is line for line as before).
    At ss, N = 28 the phase error per cycle moved by up to 6.5 ps (61.9 41.4 ... -8.0 -8.2 ->
    60.3 47.8 ... -7.9 -13.8 ps): it follows `EARLY`, not the start's length (bias settles of 5
    and 6 with it give the new path, `EARLY = 0` with 12 the old), through one comparator decision
    after the release (fine 168, 167, 168 against 168 throughout); cause open. REF_I is within
    0.6 ps of its settled edge by the second or third edge, so the five writes, not the reference,
    now set the time before the release; the ring and bias started from an operating point were
    not tried.
75. **The loop's model measured the detector and VCTRL where its runs never go.** The loop bench's
    model side ran qspd and the OTA at 18 phases, and at N = 28 at both OTA gains (36 transients,
    459 to 476 s of CPU a point), and 10 VCTRL ring runs; its step response (200 ps) and jitter
    transfer (40 ps tones) keep the phase within 0.048 cycle and VCTRL within -28 to +83 mV of
    VREF_LF on the ee4cc72 run's tables at tt, ss and ff. Fix (d6ed176, f42b3e5, 16aaab7): from
    preset codes the model measures the nine phases within 0.125 cycle and the run at -0.5 cycle
    (qspd's 0.2 mV there is the OTA's point next to zero input; without it the tt, N = 32 record
    moved by 0.013 ps), at N = 28 alone only the N = 28 gain (qspd's output at the two gains
    agrees to 1e-5), and VCTRL at -0.1 to +0.2 V; the model stops a run whose phase or VCTRL
    leaves such a table, and its OTA at a gain with no curve. On the ee4cc72 tables cut the same
    way, the step records at all six points and tt, N = 32's jitter-transfer record are
    byte-identical; the loop's model side at tt (after its own code search): N = 32 548 -> 334 s
    of CPU with the step record byte-identical and Kpd.G bit-equal, N = 28 763 -> 330 s with the
    record within 0.004 ps (model_settle 9.09, model_overshoot 51.93, model_fine 0.000 as before).
    The loop's model side at ss and ff was not run on the new code.
76. **The model's ring-table runs ran past their count.** Their length came from 0.8 of the tt
    curve times the process, up to 25 % (41 % at ss) longer than their count needs. Fix (858ab87):
    a run after its band's fine 128, or after the channel's code, takes its length from that run
    (the bound allows the period 30 % more from fine 128 to 255; 20 % measured at ss, band 0); the
    step stays `ring.grid`'s. Planned time steps: tt 286,450 -> 269,256, ss 318,236 -> 286,706,
    ff 252,753 -> 243,113; the model bench's parameter files and records are byte-identical to the
    ee4cc72 run's at all three corners (jtf, jitter, relock and cold start as in the README).
    Tried and dropped: the detector transients started with VCTRL set by .ic to its settled value
    (the cycle average still approaches at 0.4 a cycle, the OTA leaving its static operating point
    at once; about one cycle gained, and the OTA current is 0.16 % short after the six settle
    cycles at tt, so fewer cycles would move Kpd.G); the kick runs with one vco a deck (89 and
    94 s against 80 to 91 s a copy in decks of 2 and 3).
77. **The settling run's step followed its ceiling alone.** ngspice's charge tolerance chgtol
    (1e-14 C, about a hundred times a fin's gate charge) never let the devices' charges cut the
    step, so it held the ceiling through ref_buf's edges: the ee4cc72 ff deck at a 3 ps ceiling
    stopped at 8.2426 ns on 3 ps steps with refck_late at 0.38 V mid-edge, and smaller steps down
    to 3.75e-24 s did not converge there; hence the 2 and 3 ps ceilings of items 35 and 51. Fix
    (1b58af9): chgtol = 1e-17 and a 10 ps ceiling at every corner; the error control now cuts the
    step below 1 ps at the edges (about 40 steps each, 280 a reference cycle) and the ceiling holds
    between them. At 10 ps the uic start stopped at 0.19 ns at ss, so a PWL source of the deck's
    own puts a breakpoint every 2 ps through the first ns (about 2,000 points). Against a 0.5 ps
    run (ff, N = 28, first 14 ns) refck's edges are within 29 fs; the 2 ps run was 204 fs off.
    Hand runs of the ee4cc72 decks: ff 28 285,247 -> 150,443 points, 1,572 -> 1,016 s of CPU;
    ff 32 285,244 -> 147,513, 1,541 -> 984 s (without the start's breakpoints); tt 32 190,321 ->
    140,491, 1,119 -> 989 s; ss 28 190,183 -> 122,931, 1,102 -> 750 s; ss 32 190,174 -> 123,080,
    1,090 -> 818 s. The lock test, levels, fine codes per cycle and settle cycles are equal; windows
    moved by up to 0.19 ps (ff 28 2.03 -> 2.22), phase error by up to 0.09 ps, spurs by at most
    0.8 dB, model_overshoot by up to 0.17 % (model step response from the old logs). tt, N = 28
    was not run in full before the CI run. Limits found: chgtol 1e-16 stopped at 0.14 ns at ff; at
    a 20 ps ceiling a rejected step went back behind the co-simulated logic ("time reversal" in
    the Icarus shim); 15 ps ran ff, N = 28 in full on 136,363 points with the same figures, not
    taken (one point only). The reference-path deck at 10 ps with chgtol 1e-17 and trtol 1 ran
    48 ns on 12,043 points against 48,013 at 1 ps, edges within 0.10 ps: not applied to its bench
    (needs its run at all three corners). Why steps of every size fail after a step across an edge
    was not found.
78. **Two cuts merged into a model that could not run.** The ring cut (fa6206a) made
    `ring.grid` return the step alone and let `ring.simulate` bound each deck's length itself
    (`ring.reach`, `ring.run_length`); the model's ring-table cut (item 76), merged after it,
    still unpacked `grid` as a step and a length, so the model bench and every loop point's model
    side stopped with a TypeError in the clean-clone run of bacaf7d (09:13 to 10:19 UTC, 3,937 s,
    29,288 s of CPU), and no loop or model row had a value there. Each branch's tests passed on
    its own branch; the merge's were not run before CI. Fix (7682471): the model's own bounds go
    and its ring runs take the ring bench's step and per-deck length; a test pins the call. The
    ring bench's bound is looser than item 76's at tt and ff and tighter at ss: the model bench's
    planned ring time steps (tstop over step, summed over its ring decks) in the clean-clone run
    of 7682471 are 273,035 (tt), 273,943 (ss) and 258,574 (ff), against item 76's 269,256,
    286,706 and 243,113 (252,753 at ff before it; item 76's sums were taken on working runs, on
    the set of decks of that commit), so at ff item 76's cut looks lost; no ring run of that bench
    had to run again twice as long (no such line in its logs). The
    model bench at tt (`scripts/quadlock.py model --corner tt`, 15:04 to 15:08 UTC) gave the
    same jtf_bandwidth and jtf_peaking as the ee4cc72 run (20.19 MHz, 0.02 dB); the loop at tt,
    N = 32 ran its model side through and was stopped in its settling run to start CI.
79. **model_overshoot at ff, N = 32 moved from met to unmet with the settling run's deck.** In the
    clean-clone run of 7682471 the row reads 57.13 % at ff, N = 32 against 19.04 % in the run of
    6387f7f (limit 20 %): the settling run overshoots by 0.170 % of its 190.8 ps step (0.32 ps) and
    the model by 0.267 % (0.48 ps). The model side of 5a27761, before the model-side cuts (items 75,
    76 and 78), run at ff, N = 32 on the same codes (11/164) against that run's settling record
    (`loop.model_side`, `loop.analyse` and `loop.compare` called by a working script, 16:15 to 16:25
    UTC), gives the same model response, 0.2671 %, and the same 57.13 %; so the move is on the
    transistor side, about 0.1 ps of the 8-cycle average, from the settling deck of item 77 (the
    ff, N = 32 deck was compared there without its start's breakpoints), within the 0.19 ps that
    its windows moved. At ff both overshoots are a few tenths of a ps, so the row is their relative
    difference at the resolution of the runs; the row stays pending with its values.
80. **VCTRL dips at the release, most in the check run (seen, not explained).** In the records of
    the clean-clone run of 7682471, VCTRL − VREF_LF is within 0.1 mV of zero just before the
    release and then falls, against the correction's sign, for about 1 ns: by 19.5 to 25.1 mV,
    0.7 to 1.1 ns after the release, in five of the six check runs (ss, N = 28, released at
    20.20 ns instead of about 18 ns, only 1.6 mV), and by 4.3 to 8.1 mV, 0.4 to 0.5 ns after it,
    in every settling run; in the check runs it then rises to the correction's peak of +24 to
    +30 mV, ripple included (read from loop.dat
    with `loop.cycles`, and the tt, N = 32 check run plotted with `scripts/plot_lock.py` to a
    scratch file). The check run's power window starts at its first cycle with a divider edge,
    after the dip, and its counts and signs are right at every point, so no figure is known to
    move; whether the dip is the OTA's enable, the park switch's charge or the check run's
    4-cycle bias settle was not examined.

## Static phase error under mismatch: the comparator on the detector, held common modes

The figures below are working runs on one bench at one corner (named with their
folders' commits); the clean-clone run named in the README gives the sign-off figures.

81. **The OTA's offset was the static phase error (DR-34).** The comparator nulled VCTRL − VREF_LF,
    the OTA's output current, so in lock the OTA's input sat at its own offset: 36.5 ps of the
    92.9 ps at tt. Fix: `cmp_sa` takes qspd's `outp` and `outn` (ports `inp inn`) through 750 kohm
    and 16 fF a side; with R_L that is a pole of 12.59 / 8.75 / 19.61 MHz at tt / ss / ff and takes
    3.21 / 3.72 / 2.37 % off the detector's Kpd at 20 MHz (AC runs from two 32 kohm sources). It
    zeroes on its inputs' own common mode (2 × 10 Mohm across them), so the zeroing draws no
    differential charge at the balance; the tails and the interstage resets hang on a half-supply
    divider of the cell's own. VREF_LF stays the park level of VCTRL. Mismatch bench at tt
    (c3c417a): the seeds' OTAs moved the detector's balance by 0.18 µV at most (OTA share
    0.00024 ps), and VCTRL's shift G·Vos is 24.2 mV at |mean| + 3σ (G 0.57 to 0.66), inside the
    OTA's ±0.19 V.
82. **A 600 kohm input resistor took 4.8 % off Kpd at ss.** With the pole held inside 8 to 20 MHz
    over R·C's 0.64 to 1.44, the nominal pole must sit near 12.5 MHz, and the RC's load at 20 MHz
    is largest at ss. 600 k with 20 fF: 4.21 / 4.83 / 3.17 % (tt / ss / ff). Fix: 750 k (23 R_L)
    with 16 fF.
83. **The StrongARM's kick moved the threshold through R_s + R_L.** The sample gates stayed closed
    from az falling to az rising, through the decision: the kick went back into the input RC and
    its return at precharge into the common-mode node, a net differential charge each cycle, which
    moves the null by ΔQ·f·(R_s + R_L) (DR-45). Seed 3 at tt: first-decision threshold +0.21 mV,
    servo threshold −1.74 mV. Fix: the sample gates close only while az and ck are both low, and the
    StrongARM fires two inverters after ck, so the preamp's input floats through the decision; the
    same seed then reads +0.55 / +0.46 mV.
84. **The threshold is measured, not the offset alone (DR-45).** The comparator bench drives the
    cell from two 32 kohm sources through its own R and C and servoes the differential source on
    the decisions; offset, net kick and sampled ripple are in the one figure. The first servo drove
    through the RC's lag and limit-cycled several steps wide: 42 cycles at a 2 ps step, 1,970 s of
    CPU for the mismatch bench's 31 copies at tt. Fix: the sources run ahead of the integrator by the RC's
    time constant (from the AC run's pole), the step halves in gears from 0.8 to 0.05 mV, three
    time constants and 12 averaged cycles, a 3 ps ceiling with a 2 ps rerun of a deck that stops:
    517 s, each seed within 0.057 mV of the long run. 4, 10 and 20 ps ceilings stopped the decks at
    the decision; gear integration at 4 ps moved two seeds by 0.1 mV.
85. **The comparator's share: three recorded attempts (row `cmp_share`, 3 ps).** With the 4-fin
    preamp pair: σ 1.106 mV, 3.33 ps at tt. A fit of σ² against R_s + R_L (750 k / 16 fF, 600 k /
    20 fF, 375 k / 32 fF at one pole) puts 1.04 mV in a static offset and 0.37 mV in the charge
    through the RC, so no R and C alone meets 3 ps. Attempt 1, 600 k / 20 fF: 3.28 ps (Kpd loss
    3.91 % at tt), not kept. Attempt 2, 1 fF hold capacitors on the preamp's gates: 3.93 ps (a
    switched-capacitor load on the input RC), not kept. Attempt 3, stage 1's pair at 8 fins:
    σ 0.956 mV, 2.915 ps (13830a0), kept; pole and Kpd loss unchanged, power 0.0137 mW.
86. **qspd's output common mode held (DR-44).** Two 1.6 Mohm resistors sense (outp + outn)/2 (R_L
    raised to 32.65 k so the differential load stays 32 k); a 96-fin PMOS pair on about 0.55 µA
    from an 8-high stack of one-fin devices at vbp compares it with VMID, a degenerated 16-fin
    NMOS mirror turns it single-ended, and its output `vtn` on 10 pF is the gate of the NMOS tail,
    now two 32-fin devices in series. Trials: a one-fin amplifier tail (5 µA) put the loop's unity
    gain at 15 MHz beside the PLL's 18 MHz; a 4-fin tail needed `vtn` near 0.34 V, which the pair
    could not reach at 100 °C (loop gain 0.1 at ss, 0 at ff); a single 16-fin tail in weak
    inversion shunted R_L (Kpd 0.599 V/rad). Landed: loop gain 59 to 171, unity gain 0.40 to
    1.37 MHz, 89° margin; common mode 0.71 / 1.20 / 0.61 mV off VMID at tt / ss / ff; the detector's
    rows all met (det_ripple_2f −48.1 / −44.9 / −49.0 dB, better at ss and ff than before). Spread
    in a scratch deck of 30 seeds on ideal pulses: |mean| + 3σ 17.95 mV at tt, 17.50 mV at ff.
    While placing the loop the two C_D lines were cut from the file for two intermediate runs
    (Kpd 0.613); seen in the fault patch's diff and restored before the runs reported. The planted
    fault `qspd_path_off` was made again on the new cell (the NMOS tail's upper device off).
87. **The mismatch bench started every pulse low.** With all eight detector inputs at 0 V at the
    operating point the NMOS path is off and qspd's new common-mode loop starts at its rail, which
    its time constant of 40 to 100 cycles cannot leave in the bench's two-cycle chains. Fix: each
    source starts where its periodic waveform is (complements high), so every copy's operating
    point is its own switching state (9598f20, `test_pulses_start_each_signal_where_its_periodic_waveform_is`).
88. **The loop deck started qspd's tail gate at 0 V.** The loop bench at ss, N = 28 with the new
    detector (9598f20) locked its settling run only slowly (VCTRL − VREF_LF at most 10 mV, the
    phase walking 4 to 5 ps a cycle at level 5 to 6) and its check run moved VCTRL 3.2 mV: not
    locked. `vtn` charges its 10 pF from about 0.5 µA for microseconds, with the NMOS path off and
    the outputs pulled high. Fix: the loop's start presets `vtn` from a qspd held in a switching
    state in the bias deck (0.259 / 0.269 / 0.271 V at ss / tt / ff; 23fbc7a).
89. **The settling run's 130 cycles left level 7 in the lock test's window at ss, N = 28.** Behind
    the comparator's input RC (8.75 MHz at ss) the step level reached 7 at cycle 93 and 8 at cycle
    105 (93 before, with the comparator on VCTRL): the 32-cycle window held levels 7 and 8, spread
    6.22 ps, not locked (working run of 23fbc7a). Fix: 150 cycles.
90. **A parked wake count read the OTA's offset as drift (DR-46).** With the integral path on the
    detector, VCTRL sits G·Vos off VREF_LF in lock (±25 to ±29 mV at tt for 42.6 mV); parked during
    the wake count it either added to the 25 °C drift (a count: restart at 1 LSB) or cancelled it (a
    clean count: resume on a drifted ring). The landed logic with the new model relocked in 0.71 to
    5.98 µs at tt, 0.63 to 6.6 µs at ss, 0.64 to 2.68 µs at ff. Fix: VCTRL is parked only in
    standby; at wake the OTA runs with VCTRL free and the quick windows count after the 16-cycle
    pull-in. A first trial let the count alone decide: the logic bench's ss relock_k0p8_down took
    398 of 250 cycles and the stand-in plant raised lock 89 cycles after wakes with 0.4 and 1.5 %
    of drift at the held level, since with VCTRL free the count sees only drift beyond the analog
    range, and the real ring's 25 °C drift (0.37 to 0.41 % at tt, about 3 LSB) is inside it. So the
    check also reads the comparator: a window after the first in which it gave one sign only
    restarts at 1 LSB; a clean check resumes the held level and hands its count to the lock
    detector (lock rises 89 cycles after the wake). The model's standby cases run at ±42.6 mV of
    OTA offset (the mismatch bench's worst ota_offset); relock at tt with the old comparator's RC
    0.628 µs, ss 0.744 µs.
91. **At ss the comparator's lag made the integral ladder walk back steps it need not have taken,
    and the logic bench's ss relock missed 250 cycles.** With tau 18.2 ns (4.5 reference cycles)
    the sign often turns during the 16-cycle hold after a turn at level 0; the first decision after
    the hold then read as a second turn, the level went 1 → 2 and the code back 2 LSB with no step
    taken at level 1, which levels 2 and 3 walked back in 120 to 140 cycles: model relock 1.112 µs
    at ss (N = 28, +42.6 mV). Fix 1 (c8dcb1c): at levels 0 and 1 a turn goes back at most the steps
    taken since the last turn, and the sign after the hold starts a new walk: model relock 0.688 /
    0.848 / 0.756 µs at ss / tt / ff. The logic bench's ss case (K × 0.8, drift 0.06 %/°C, now with
    the new RC) still took 256 / 283 / 265 cycles (limit 250), as the landed ladder did; fixed
    registers could not serve ss and ff at once (WAIT 6, 10, 12; HOLD 8, 12; a fixed go-back of 6;
    a one-sided restart from the first window: each failed ss or ff). Fix 2 (bb57359), chosen from
    nine trials of the go-back (half the walk was worse: 338 to 414 cycles): at levels 0 and 1 a
    turn goes back WAIT / 2 steps plus one for every 16 walked since the last turn, at most 2 more,
    and never more than the steps taken: ss 239 / 239 / 239 / 234 cycles, ff drift cases 218 / 227,
    logic bench failures 0; model relock 0.660 / 0.848 / 0.812 µs at ss / tt / ff. The rule is
    empirical (the logic does not measure the lag) and the ss margin is 11 cycles.
92. **A duty loop in each ref_buf (DR-35, DR-43): built on branches, not merged.** Design (branch
    h-refbuf, 728ec21): out and outb through 2 × 500 kohm onto a 2 pF differential capacitor (an
    80 kHz pole), a resistor-loaded 768-fin NMOS pair (1.0 mV σ a side, gain about 6), a second pair
    with a 16-fin PMOS mirror whose output is g1: the current into g1 moves x1's level through Rf
    against stage 2's trip point, so every stage's trip offset is nulled in duty and what is left is
    the amplifier's offset over 2·vdd; about 31 µW a buffer. Mismatch bench at tt with the old
    comparator: reference share 17.78 ps (72.6 before), total 43.07 ps. Not merged, because:
    ref_iq_error moved to −5.57 ps at ff, 0 °C (signoff's ff point, met by the landed cell),
    −4.80 ps at ff, 100 °C and +4.72 ps at ss, 0 °C: with the loop each rising edge sits at the
    pulse's centre less a quarter period, so the squaring stages' amplitude-dependent delay (I and
    Q part in amplitude by ω·R·C) is no longer cancelled by the duty errors that Cx, stage 3's trip
    and Rq were set against; Cx 450 fF moved it by 0.07 ps. At ss the loop did not settle in 32 to
    45 cycles (a tail of 10 to 13 cycles in five variants: hold at the start, sense nodes at vdd/2,
    Cs 0.7 and 1 pF, Cs 1 pF with a 16 kohm zero); a refpath run took 540 to 620 s of CPU (about
    5× before). The budget's reference noise deck closed the duty loop at rest (9.14 ps an edge);
    branch h-refbuf2 (fbdbf1b) opens it for the .noise (0.705 ps an edge, jitter_reference_ps
    0.214), and (ca16b14) presets the loop's nodes in the loop deck. The sense resistors' noise
    within the loop's bandwidth is about 0.58 ps an edge by arithmetic, not in the budget. Next:
    edges whose delay does not depend on the amplitude (stage 1 limiting, which the duty loop now
    allows, or a gain stage before the squaring stages), or equal I and Q amplitudes at the
    buffers' inputs; then a faster, damped loop. Runs: /work/runs/refbuf and /work/runs/refbuf2
    (working runs, not kept in the repository).
93. **The model bench printed no jitter with the new qspd.** The clean-clone run of 94c23f6 gave no
    `jitter_rms_ps` at any corner (SIGNOFF FAIL on the jitter row, and no `fom`): the detector's
    noise deck drops the flicker of qspd's tails (the loop chops their currents at 2 f_ref) and
    found them as the devices on vbp or vbn, expecting two; the new cell has nine on vbp (the PMOS
    tail and the common-mode amplifier's stack) and its NMOS tail on `vtn`. Fix: every device that
    is not a sampling switch is chopped, the tails and the common-mode loop that sets the NMOS tail's
    gate, whose noise reaches the outputs only through that tail's current
    (`noise.chopped_devices`, `tests/test_noise_detector.py`). The deck ran at tt after the fix
    (0.68 mV rms at VCTRL from 1 kHz to 10 GHz), and the model bench at tt, N = 32 on 7bf1009
    (`scripts/quadlock.py model --corner tt --ndiv 32`, 23:10 to 23:22 UTC) printed jitter_rms_ps
    2.630 ps (limit 4); ss and ff and a whole CI were not rerun.
94. **div_compl_skew moved over its limit with the new qspd.** In the same run the divider's
    worst complement skew reads 1.009 / 1.197 / 0.819 ps at tt / ss / ff against 0.741 / 0.924 /
    0.615 ps in the run of 7682471 (limit 1 ps); the divider bench loads div2_iq with qspd's
    switches, whose tail and source nodes changed with the common-mode loop. Cause not examined;
    listed in `signoff/pending`.

## The static phase error at the pulses' centres, REF pulse widths, the divider's complements

The figures below are working runs on one bench at one corner (named with their commits); the
clean-clone run named in the README gives the sign-off figures.

95. **div_compl_skew over its limit with the new qspd (item 94).** In the divider bench qspd's
    common-mode loop sits at its rail (`vtn` 0.64 / 0.56 / 0.68 V at tt / ss / ff, the tail's
    source at 10 mV): the bench's short runs start from div2_iq's metastable operating point and
    never preset `vtn` as the loop deck does (item 88). The PMOS switches' sources then sit lower
    (0.37 against 0.43 V) and the Q pair's falls crossed 0.71 ps after its rises instead of
    0.45 ps (tt, N = 28, a scratch deck built from the bench's functions that gave the sign-off
    figures exactly); with `vtn` held at the loop's preset the new qspd loaded the divider as the
    old one had (0.726 against 0.725 ps). A second, constant 0.28 ps (0.53 ps at 0.3 fF) was
    already there: the logic pin's model carries its own wire on DIV_I and DIV_Q, and the
    complements' dummy pins had no twin of it. Fix (3d304f8): that wire's twin on DIV_Ib and
    DIV_Qb, and the slave's output NMOS at 5 fins (P:N 5:5). `signoff sim ... divider` on 3d304f8:
    0.359 / 0.569 / 0.278 ps at tt / ss / ff and 0.498 ps at tt with 0.3 fF wires (1.009 / 1.197 /
    0.819 and 1.294 before); div_iq_n28 at ss −1.666 → −1.109 ps; power +0.5 %. Rejected: 3-fin
    cross-coupled pairs (no operating point at ff), stronger I-pair pulls (div_iq at ss −2.4 to
    −3.0 ps), I outputs at 6:5 (0.665 ps at ss). The bench's own `vtn` preset is not made
    (`signoff/pending`, divider_bench_qspd_bias).
96. **ref_iq_error read at the pulses' centres misses at ss and ff (DR-53).** The refpath bench
    now reads the I/Q error and the out/outb skews at each pulse's centre (the mean of its rise
    and fall), as the detector weighs them; the rising-edge figures stay beside them as
    `iq_error_rise_ps`, `skew_i_edge_ps` and `skew_q_edge_ps`. `signoff sim ... refpath` on
    04ac90d and d070f25: ref_iq_error +0.871 / +2.324 / −2.572 ps at tt / ss / ff (rising edges
    +0.772 / +0.136 / −0.883), +2.553 ps at ss, 0 °C and −2.871 ps at ff, 100 °C; the skews fell
    (worst 0.501 ps, ss 0 °C). Cause: ref_ppf's I and Q part in amplitude by ωRC (1.44 at ss, 0.64
    at ff); the squaring stages delay both edges of the weaker input, which moves its centre, and
    their trip offset moves its rise and fall opposite ways (−2.2 ps at ss, +1.7 ps at ff as
    (rise − fall)/2), which had cancelled the delay on the rising edges only. Not mended; next:
    equal I and Q amplitudes at the buffers, or edges whose delay does not follow the amplitude
    (item 92).
97. **VCTRL's dip at the release: the OTA is enabled on a detector fed by stopped dividers
    (item 80, DR-52).** The logic releases ring_en, div_en, ota_en and park on one edge; until the
    dividers' first edges the detector sees DIV_I and DIV_Q held where div2_iq stopped, its output
    swings between −570 and +110 mV with REF, and the OTA passes that into the filter. The tt,
    N = 32 check deck of the loop bench (tree of 3fb6723, codes 5/156), rerun with probes to
    28 ns: pdp − pdn −256 mV at the release (18.204 ns), the OTA at −60 to −80 µA, −36.5 fC before
    DIV_Q's first edge, VCTRL − VREF_LF −20.54 mV at +0.748 ns and −20.60 mV at +0.777 ns, DIV_I's
    first edge at +1.75 ns. One change at a time in scratch copies: park's release alone moved
    VCTRL by 0.001 mV, the OTA's own enable 3 ns later gave −0.53 mV for 12 ps, and the bias lines
    were within 0.4 mV of their presets, so neither the park switch's charge nor the check run's
    bias settle is the cause. The settling runs' smaller dip (−7.79 mV at +0.43 ns) is the same
    effect with the phase-domain divider's first edge at +0.50 ns. A wake from standby does the same
    (STANDBY → WAKE changes the four lines together in `qlk_seq`): −29.8 mV by the first divider
    edge at the logic's own timing (−52.1 fC). With the OTA and the park's release one reference
    cycle after the ring and dividers start, the check deck showed −0.6 mV and then the correction
    (+21.7 mV at 26 ns against +24.9 mV). That mend in `qlk_seq` is not made: it moves the logic
    bench's wake cases and the loop's release, whose reruns at every corner were not made
    (`signoff/pending`, ota_enable_at_release).
98. **The mismatch bench measured the static phase error at REF_I's rising edge (DR-48, DR-53).**
    phase_error_mismatch read 64.5 / 64.7 / 80.4 ps and no figure held the f_ref ripple that the
    comparator samples. The bench took DIV_I's rise after REF_I's rise; a trip offset in ref_buf
    moves a pulse's rise and fall opposite ways and the XORs weigh both edges alike, so the
    balance does not move, yet the rise's displacement (21 ps σ at tt) was counted in full. The
    same trip offsets part REF's pulse widths (43 to 60 ps σ), and the comparator samples what is
    left of the f_ref ripple once a cycle. Fix: DIV_I's centre against REF_I's less the ideal
    balance, the nominal also taken at the centres (REF_I's nominal pulse is 2002.9 ps at ss and
    2005.2 ps at ff); a share `fref_alias`, each seed's REF_I and REF_Q width deviations times a
    weight per ps of width from two chains with that pulse 40 ps wider about a fixed centre, read
    as the periodic part of the detector's output through the comparator's input RC seen from its
    pins (13.12 / 9.13 / 20.44 MHz; the pole from the 32 kohm sources counts R_L twice) at
    REF_CK_LATE's rise; the qspd and OTA shares also carry their copies' change of that sampled
    ripple (+0.44 ps on qspd at tt); REF pulse-width spread printed, row ref_width_sigma.
    `signoff sim ... mismatch`, tt on 3ca5bdd, ss and ff on f0daaa7: total 12.86 / 19.85 /
    10.01 ps (limit 25), reference share 8.54 / 13.03 / 4.91 ps, fref_alias 2.78 / 1.77 /
    5.95 ps, width σ 47.8 / 46.1 / 59.7 ps (limit 5). In scratch runs the width weight was linear
    within ±3 % (I) and ±5 % (Q) from −160 to +160 ps, and cmp_sa's own RC on the chains for
    24 cycles agreed with the single-pole arithmetic within 0.2 %. The alias term counts REF_I's
    and REF_Q's width deviations, not the complements' own.
99. **The loop bench's phase error at the pulses' centres (DR-48).** `loop.cycles` takes DIV_I's
    centre (its rise and the fall after it) less REF_I's; the lock test, the step response, the
    window's phase_error and the check run's correction read that one phase, and the check run
    still counts output cycles between DIV_I's rising edges. Working runs of fb12894
    (`quadlock.py loop`), centre against rising edge: tt, N = 32 4.456 (2.997) ps, ss, N = 28
    4.295 (3.156) ps, ff, N = 32 2.355 (3.967) ps; window spreads 2.75 (3.84), 4.65 (6.26),
    1.68 (1.91) ps.
100. **The model's overshoot was compared on the ΣΔ's sawtooth (DR-49).** From the 1/16 LSB preset
    the settling run's averaged overshoot at ff, N = 32 was 0.058 % of 187 ps and the model's
    0.426 % (637 %). Fix (fb12894): a 40-cycle quiet run beside the settling run, on its own core,
    from the whole fine code (fraction 0) at level 8 with WAIT 15 (a decision every 16 cycles),
    released with the same phase step, and the model on the same preset; model_overshoot and
    model_settle read that comparison, and the settling run keeps lock, window, spurs, phase
    error and model_fine. Working runs of fb12894: tt, N = 32 run 2.279 ps against model 2.007 ps,
    10 / 10 cycles (model_overshoot 8.94 %, model_settle 0 %); ss, N = 28 4.731 against 3.192 ps,
    12 / 12 cycles (31.24 %, 0 %): at ss the model is better damped, DR-36's missing lag. The
    quiet run costs 170 to 240 s of CPU a point.
101. **The quiet step stayed quiet only after a first decision the model did not share.** The
    override loads fraction 0 but not the ΣΔ accumulator (0 from reset): a first decision toward a
    lower code drops the code one LSB for one cycle, and after the other sign three decisions run
    the accumulator out at cycle 48 (the 48-cycle tt run read 155 for 156 in its last cycle; the
    Icarus bench `tests/cases/cosim_quiet_tb.sv` gives the same cycle), hence 40 cycles, and a run
    whose code moves is refused. The first decision after the load reads the detector before the
    dividers start. In the transistors the held divider puts about ±600 mV of f_ref on the
    detector's output (mean +0.81 mV at ff, N = 32), and the comparator, through its input RC,
    reads −10.4 mV of it at REF_CK_LATE; the model's detector sat at 0 V until its divider's first
    sample, so the sign of the comparator's offset (−0.0015 mV at ff) decided, and at ff the
    model's code dropped at cycle 1: no model_settle figure (met before). A first mend (03bf661)
    started the model's detector at the cycle's mean, which has the offset's sign too; it and the
    next (2ce5db0) set the parameter beside the model's blocks instead of among them, so neither
    reached the model (the ff runs of 2ce5db0 stopped on the missing key). Fix (this commit's):
    the model's detector starts at what the run's comparator reads before the release (the cycle's
    mean plus the ripple at REF_CK_LATE through the model's comparator pole, parameter
    `qspd_vpd_stopped`; 0 V, the balance, wherever no run gives it).
102. **Whole chains of single seeds (DR-48, DR-53).** `scripts/qlk/wholechain.py` runs a seed as
    one chain: the reference path from 50 ohm (the seed's I and Q ref_buf, ref_ppf and the late
    buffer nominal), its bias_cgm, qspd, OTA into a nominal loop_filter with VCTRL free, its cmp_sa
    clocked as in pll_analog, and its div2_iq from a bench clock whose phase the comparator's
    decisions servo in gears (8 ps down to 0.1 ps a cycle, advanced by the input RC's time
    constant), about 32 cycles at a 2 ps step. Failures met on the way: the chain's operating
    point did not converge with nodesets alone (DIV_I at 0.351 V at tt; fix: the transient starts
    with each ref_buf pair, div2_iq's latches and the comparator's latch held by .ic); the servo's
    0.05 ps fine step walked into the window (fix: 0.1 ps with 6 cycles before it); at ss the
    reference's ramp charged the comparator's input RC to about +30 mV and misled the first gears
    (fix: a bench switch holds the RC's two nodes together until the gears start); some chains
    stopped at 2 ps (cause not found; rerun at 1.5 ps, then 1 ps, the balance moving 0.03 ps or
    less). Working runs of a61f627 (N = 32), balance against the mismatch bench's sums of the same
    seeds: tt nominal 2.63 against 1.51 ps, seeds 1 to 3 7.91 / 3.90 / 4.38 against 7.93 / 2.74 /
    3.62 ps; ss 3.22 against 2.97, 12.33 / 4.10 / 7.20 against 13.03 / 3.22 / 7.92 ps; ff 0.75
    against −0.33, 4.08 / 2.68 / 0.27 against 5.45 / 1.77 / −0.28 ps: within 1.4 ps, not the 1 ps
    asked, and the nominal itself differs by 0.25 to 1.1 ps (the sums' chains run on ideal 5 ps
    pulses at the nominal placements). Seed 1 (REF_I and REF_Q 47 and 51 ps short at tt) puts
    10.44 / 4.90 / 18.39 mV peak of f_ref on VCTRL at tt / ss / ff, a spur of −33.6 / −40.2 /
    −28.7 dBc at 1 GHz/V (an estimate) against −35 dBc: DR-53's case, for the reference buffers'
    duty loop. A chain costs 220 to 290 s of CPU, so CI runs the nominal, the largest total and
    the widest pulse at each corner, and `allchains` the three of each.
103. **The sums of shares miss an interaction at seed 9 (DR-48).** At tt the whole chain of seed
    9 balances at +26.46 ps against its sum of shares +10.70 ps (working run of 2b393ff, `signoff
    sim ... mismatch`), while the nominal (+2.21 against +1.14 ps) and seed 15 (−3.44 against
    −3.54 ps) nearly agree. Seed 9's chain rerun with one cell at a time nominal (a scratch script
    around `wholechain.run`, 466 s wall): ref_buf I and Q 22.33 ps (−4.1, their shares 4.98),
    qspd 16.89 (−9.6, share 1.78), cmp_sa 20.24 (−6.2, share 1.09), OTA 26.50 (0.0), bias_cgm
    12.31 (−14.1, share 0.28), div2_iq 24.69 ps (−1.8, share 1.43). Seed 9's bias lines sit
    36 to 89 mV off nominal (vbn −36, vbp +89, vbias −85 mV; bias_cgm's lines spread by about 60 mV
    σ), far outside the 2 mV steps of the lines' weights, so the bias share now comes from a chain
    on each seed's own levels (+58 s of CPU at tt). That chain reads +0.26 ps for seed 9: on a
    nominal qspd the levels alone do little, and the 14 ps come with the seed's own qspd and
    comparator (the detector's output common mode is +16.3 mV in the chain, +4.1 mV with qspd
    nominal, +10.4 mV with bias_cgm nominal). The mechanism is not found; bias_cgm's 60 mV σ is
    the first suspect. Open (`signoff/pending`, phase_error_whole_chains).
