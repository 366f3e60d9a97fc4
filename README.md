# meiri-quadlock

meiri-quadlock is the sampling-clock PLL of a 7 to 8 GS/s time-interleaved ADC. It takes a
250 MHz sine from a 50 ohm source and makes a 7.0 GHz (N = 28) or 8.0 GHz (N = 32) clock for the
ADC's 20 fF sampler. It is designed on the ASAP7 predictive kit's low-threshold FinFETs
(`nmos_lvt`, `pmos_lvt`) at 0.7 V ±5 %, 0 to 100 °C. Its technique is the quadrature sampling
phase detector: complementary NMOS and PMOS sampling paths, driven by I/Q reference and I/Q
divider phases, whose ripple cancels, so that the control line's ripple moves from 2 f_ref to
4 f_ref. An OTA into an RC filter makes the proportional path; an auto-zeroed StrongARM
comparator and the logic's accumulator make the integral path on the ring oscillator's 8-bit fine
bank, with a step that halves at each reversal from 1 LSB down to 1/256 LSB and a ΣΔ-dithered
least bit. A 4-bit coarse bank sets the band. Frequency is acquired first, by counting the
divider's quadrature against the reference: a band search and a search of the fine code run with
the OTA off and VCTRL parked, and only then does the integral path start. A standby state gates
the ring and the dividers, keeps the bias and every code, and relocks fast at wake. It is a
pre-layout design: nothing analog is drawn.

Every block is in transistors, and the closed loop runs in ngspice with the logic co-simulated.
What is still open is listed in `signoff/pending`, each row with its reason.

## Block diagram

```
 REF 250 MHz sine, 0 dBm from 50 ohm
   |  50 ohm to vss at the pin
 ref_ppf (CR: I, RC: Q, ref/2: late) --> ref_buf x3 --> REF_I/Ib, REF_Q/Qb ------------------+
                                          | REF_I (REF_CK), REF_L (REF_CK_LATE)                 |
                                          v                                                     v
            +--------------- logic <------ cmp_sa (auto-zeroed; VCTRL vs VMID)          qspd <-- DIV_I/Ib, DIV_Q/Qb
            | t[14:0] coarse  (SV)  <-- DIV_I, DIV_Q (quadrant count)  ^                   |              ^
            | f[7:0] fine     ota_en, park, gsel, ring_en, div_en     |              ota + loop_filter    |
            v                                                         |                    | VCTRL        |
   vco = ring_core + capbank_coarse + capbank_fine <-----------------+--------------------+              |
            +--> out_buf --> CLK_OUT (20 fF ADC sampler)                                                  |
            +--> div2_tspc --> div78_tspc --> div2_iq ---------------------------------------------------+
   bias_cgm --> vbn, vbp, vbias (10 uA units), VMID (low-impedance driver)
```

## Signal interface

| signal | direction | description |
|---|---|---|
| REF | in | 250 MHz sine, 0 dBm from a 50 ohm source; terminated in 50 ohm to vss on chip |
| CLK_OUT | out | 7.0 or 8.0 GHz sampling clock into the ADC's 20 fF sampler |
| rst_n | in | asynchronous reset of the logic, active low; the start-up sequence runs from its release |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register writes, on the rising edge of REF_CK |
| reg_rdata[7:0] | out | register read data, combinational on reg_addr |
| lock | out | lock flag (STATUS bit 0) |
| lol | out | loss of lock, sticky (STATUS bit 1) |
| vdd, vss | supply | 0.7 V ±5 % |

REF_CK is REF_I squared by the reference path and is also the register clock. The logic's
internal ports (codes, enables, the comparator's decision, the divider's quadrature) are listed in
`rtl/quadlock_ctrl.sv`; the analog half's in `spice/pll_analog.sp`.

## Registers

The register port is in the REF_CK domain. A write lands on the rising edge of REF_CK while
`reg_we` is high, and `reg_rdata` follows `reg_addr` without a clock. Every register is 8 bits
wide; unused bits read as 0 and ignore writes.

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x01 | [0] n32, [1] standby, [2] ovr_en, [3] restart (write only, self-clearing) |
| 0x1 | STATUS | ro, bit 1 write-one-to-clear | 0x00 | [0] lock, [1] lol, [2] cal_error, [3] clamp, [7:4] sequencer state |
| 0x2 | COARSE | rw | 0x08 | [3:0] write: override coarse code; read: coarse code in use |
| 0x3 | FINE | rw | 0x80 | [7:0] write: override fine code; read: integer part of the fine accumulator |
| 0x4 | LEVEL | rw | 0x00 | [3:0] write: override step level; read: step level in use |
| 0x5 | WAIT | rw | 0x08 | [3:0] reference cycles waited before each decision at levels 2 to 8 |
| 0x6 | FRAC | ro | 0x00 | [7:0] fractional bits of the fine accumulator |
| 0x7 | COUNT | ro | 0x00 | [7:0] signed quadrant count of the last window, saturating at +-127 |

### CTRL

- **n32** selects the channel: 1 divides by 32 (8.0 GHz), 0 by 28 (7.0 GHz). It drives `gsel`
  directly. A write that changes it marks the band search as needed; while tracking, the search
  starts at once, and in standby it runs at wake.
- **standby** gates the ring and the dividers, turns the OTA off and parks VCTRL. The coarse
  code, the fine accumulator and the step level are kept. Clearing it wakes the loop.
- **ovr_en** replaces the band and fine searches: at the end of bias settle (and at any later
  point where a search would start) the coarse code, fine code and step level are taken from
  COARSE, FINE and LEVEL, and tracking starts with the OTA on. Re-centring and the coarse step
  after a clamp are skipped while it is set; a clamp then restarts the step at 1 LSB.
- **restart** runs the start-up sequence again from bias settle. It clears lol and cal_error
  and marks the band search as needed.

### STATUS

| state | name | ring, dividers | OTA | VCTRL |
|---|---|---|---|---|
| 0 | bias settle | gated | off | parked |
| 1 | search | running | off | parked |
| 2 | tracking | running | on | free |
| 3 | standby | gated | off | parked |
| 4 | wake check | running | off | parked |
| 5 | calibration failed | running | off | parked |

- **lock** is set when the step level is 5 (1/32 LSB) or finer and the last full count window,
  started after the phase pull-in, counted zero. It falls on a count error, a non-zero window, a
  clamp, a missing reference, a step level coarser than 5, or when tracking ends.
- **lol** is sticky. It is set when a locked loop sees a count error, a non-zero window or a
  clamp, and whenever the reference watchdog finds no reference edge in 8 divider cycles.
  Writing STATUS with bit 1 set clears it, as does CTRL restart. The port has no read strobe,
  so a read does not clear it.
- **cal_error** is set when no band and fine code bring the count within the analog range
  (a target outside every band), or when a clamp asks for a coarse code beyond 0 or 15. The
  sequencer then waits in state 5 with the ring running at the last codes and no lock flag. A
  channel write or a restart leaves it.
- **clamp** shows that the fine accumulator sits at 0 or 255.0 after a refused step.

### Sequences

After reset the ring and dividers stay gated for the bias settle. The band search then starts
at coarse 15, the slowest band, with the fine code at 128, the OTA off and VCTRL parked. A
DIV_I edge count over 16 cycles skips every band that the ring is certainly too slow for, and
quadrant counts over 16 cycles pick the nearest band. A successive approximation of the fine
code on the sign of 64-cycle quadrant counts follows, and it stops at a count of 0 or 1 either
way. A fine code outside 72 to 183 steps the coarse code one band toward it and searches the
fine code again (at most twice). Tracking then starts at 1 LSB with the OTA on. When lock rises
with the fine code outside 72 to 183, or when the fine code clamps, the coarse code moves one
band toward it and the fine search runs again.

Standby keeps the codes and the step level. At wake the ring runs with VCTRL parked while
quadrant counts over 16 cycles are read. The first window that counts ends the check and
tracking restarts at 1 LSB; four clean windows resume the held level. A band search that was
needed at standby (a channel write, or standby entered during a search) runs first.

While tracking, a window that counts at level 2 or finer restarts the step at 1 LSB. Three
slipping windows in a row run the fine search again at the current band.

### Step levels

The integral path moves the fine accumulator (8 integer bits and 8 fractional bits) by
2^-level LSB. The step starts at 1 LSB (level 0) and halves at each reversal of the
comparator's decision down to 1/256 LSB (level 8). At levels 0 and 1 it steps every second
cycle. Since the decision turns about one loop lag (WAIT cycles) after the code has crossed, a
reversal there steps back WAIT/2 of the old steps and then holds 16 cycles. At levels 2 to 8
it waits WAIT cycles after each step, and a reversal steps back once at the halved size. After
64 decisions of one sign the step doubles by one level. A first-order sigma-delta modulator with a 15-bit LFSR dither
puts the fractional part on the fine code's least bit.

### Timing

| sequence | reference cycles |
|---|---|
| bias settle | 512 (parameter BIAS_CYCLES): ring_core's footer filter settles to half a fine LSB in 410 cycles at ss |
| count window | 64 (W) after 4 cycles of settling; 16 (QUICK) in the band choice and the wake check |
| pull-in before the first counted window in tracking | 16 (PULL) |
| reference watchdog | lol within 8 divider cycles of the last reference edge |

A window of 64 cycles resolves one quadrant of slip, 1/256 of f_ref (0.39 %).

Cells, ports and conventions: `doc/cells.md`. The plan of record is the project's architecture
(*meiri-quadlock: architecture and budgets*); the design's failures and fixes are in
`doc/design-notes.md`; the review findings and their guards in `doc/design_review.rst`.

## Results

<!-- RESULTS: generated by scripts/results.py -->

Every figure below comes from one run of `make test` (the README's test command, .ci/run, on a clean clone of commit ced6b0a with an empty HOME, 2026-12-20; its verdict was SIGNOFF FAIL only on model_settle at ss, N = 28, which signoff/pending did not list yet and lists now; the planted faults passed, 6 of 6); values.csv and
report.json of that run are the source. Where a row has no value, its bench is not
built yet or the run gave none (the state says which). `signoff/pending` gives each
open row's reason. Unmet rows are marked **unmet**.

| row | limit | unit | from | values (corner, condition) | state |
|---|---|---|---|---|---|
| range_7g0 | 0.25 to 0.75 | of span | schematic | tt temp=0: 0.4392; tt temp=100: 0.6618; ss temp=0: 0.5239; ss temp=100: 0.7038; ff temp=0: 0.7842; ff temp=100: 0.5974 | **unmet** |
| range_8g0 | 0.25 to 0.75 | of span | schematic | tt temp=0: 0.7016; tt temp=100: 0.6482; ss temp=0: 0.3702; ss temp=100: 0.3281; ff temp=0: 0.67; ff temp=100: 0.5021 | met |
| spur_fref | ≤ -35 | dBc | schematic | tt ndiv=28: -65.24; tt ndiv=32: -63.87; ss ndiv=28: -72.93; ss ndiv=32: -60.78; ff ndiv=28: -64.54; ff ndiv=32: -62.33 | met |
| spur_2fref | ≤ -35 | dBc | schematic | tt ndiv=28: -72.07; tt ndiv=32: -70.76; ss ndiv=28: -75.87; ss ndiv=32: -68.24; ff ndiv=28: -60.67; ff ndiv=32: -61.66 | met |
| spur_4fref | ≤ -35 | dBc | schematic | tt ndiv=28: -76.51; tt ndiv=32: -75.08; ss ndiv=28: -95.83; ss ndiv=32: -73.5; ff ndiv=28: -79.4; ff ndiv=32: -83.82 | met |
| phase_error | ≤ 25 | ps | schematic | tt ndiv=28: 0.117; tt ndiv=32: 0.915; ss ndiv=28: 17.46; ss ndiv=32: 8.513; ff ndiv=28: 0.489; ff ndiv=32: 0.224 | met |
| phase_error_mismatch | ≤ 25 | ps | schematic | — | **unmet**: not built yet |
| lock_tt | ≥ 1 | flag | schematic | tt ndiv=28: 1; tt ndiv=32: 1 | met |
| lock | ≥ 1 | flag | schematic | tt ndiv=28: 1; tt ndiv=32: 1; ss ndiv=28: 1; ss ndiv=32: 1; ff ndiv=28: 1; ff ndiv=32: 1 | met |
| power | ≤ 20 | mW | schematic | tt ndiv=32: 1.392 | met |
| duty_low | ≥ 48 | % | schematic | — | **unmet**: not built yet |
| duty_high | ≤ 52 | % | schematic | — | **unmet**: not built yet |
| jtf_bandwidth | 12 to 25 | MHz | model | tt: 16.37; ss: 6.872; ff: 14.52 | **unmet** |
| jtf_peaking | ≤ 1.5 | dB | model | tt: 0.01; ss: 0; ff: 0 | met |
| jitter | ≤ 4 | ps | model | tt: 2.2; ss: 2.873; ff: 2.321 | met |
| relock | ≤ 1 | us | model | tt: 0.844; ss: 0.636; ff: 0.78 | met |
| coldstart | ≤ 10 | us | model | tt: 4.352; ss: 4.564; ff: 3.708 | met |
| model_settle | ≤ 20 | % | model against schematic | tt ndiv=28: 16.67; tt ndiv=32: 18.18; ss ndiv=28: 250; ss ndiv=32: 18.18; ff ndiv=28: 9.09; ff ndiv=32: 9.09 | **unmet** |
| model_overshoot | ≤ 20 | % | model against schematic | tt ndiv=28: 28.83; tt ndiv=32: 42.51; ss ndiv=28: 3754; ss ndiv=32: 253.8; ff ndiv=28: 282.6; ff ndiv=32: 582.2 | **unmet** |
| model_fine | ≤ 2 | LSB | model against schematic | tt ndiv=28: 0.656; tt ndiv=32: 0.656; ss ndiv=28: 1.156; ss ndiv=32: 0.031; ff ndiv=28: 0.219; ff ndiv=32: 0.312 | met |
| fom | ≤ -218 | dB | model jitter, schematic power | tt ndiv=32: -231.7 | stretch: met |
| spur_2fref_stretch | ≤ -45 | dBc | schematic | tt ndiv=28: -72.07; tt ndiv=32: -70.76; ss ndiv=28: -75.87; ss ndiv=32: -68.24; ff ndiv=28: -60.67; ff ndiv=32: -61.66 | stretch: met |
| logic_bench | ≤ 0 | failures | logic | tt: 0 | met |
| flow_setup | ≥ 0 | ns | logic | — | **unmet**: not built yet |
| flow_hold | ≥ 0 | ns | logic | — | **unmet**: not built yet |
| flow_drc | ≤ 0 | errors | logic | — | **unmet**: not built yet |
| coarse_step | ≤ 6.5 | % | schematic | tt: 6.27; ss: 6.874; ff: 5.962 | **unmet** |
| coarse_coverage | ≥ 2.6 | ratio | schematic | tt: 2.618; ss: 2.764; ff: 2.418 | **unmet** |
| fine_span | ≥ 16 | % | schematic | tt: 15.89; ss: 16.13; ff: 14.99 | **unmet** |
| fine_monotonic | ≥ 0 | LSB | schematic | tt: 1.2; ss: 0.938; ff: 1.315 | met |
| ring_kvco | 0.8 to 1.25 | GHz/V | schematic | tt: 1.076; ss: 0.5147; ff: 1.356 | **unmet** |
| ring_power | ≤ 2 | mW | schematic | tt: 0.5338; ss: 0.3553; ff: 0.7933 | met |
| drift_hold_7g0 | 0.0627 to 0.9412 | of span | schematic | tt temp=0: 0.3714; tt temp=100: 0.7285; ss temp=0: 0.4864; ss temp=100: 0.7257; ff temp=0: 0.5974; ff temp=100: 0.7842 | met |
| drift_hold_8g0 | 0.0627 to 0.9412 | of span | schematic | tt temp=0: 0.6482; tt temp=100: 0.7016; ss temp=0: 0.328; ss temp=100: 0.3702; ff temp=0: 0.4998; ff temp=100: 0.67 | met |
| ref_iq_error | -2 to 2 | ps | schematic | tt: -0.07104; ss: 2.881; ff: -3.205 | **unmet** |
| ref_skew_i | ≤ 1 | ps | schematic | tt: 0.2156; ss: 0.4008; ff: 0.161 | met |
| ref_skew_q | ≤ 1 | ps | schematic | tt: 0.2154; ss: 0.4137; ff: 0.1603 | met |
| ref_duty_i | 49.9 to 50.1 | % | schematic | tt: 50; ss: 49.98; ff: 50.08 | met |
| ref_duty_q | 49.9 to 50.1 | % | schematic | tt: 50; ss: 50.05; ff: 50.03 | met |
| vmid_ripple | ≤ 0.1 | mV | schematic | tt: 0; ss: 0; ff: 0 | met |
| bias_startup | ≥ 1 | pass | schematic | tt: 1; ss: 1; ff: 1 | met |
| det_ripple_2f | ≤ -30 | dB | schematic | tt: -53.38; ss: -49.39; ff: -59.43 | met |
| det_kpdg | 0.32 to 0.5 | V/rad | schematic | tt: 0.3991; ss: 0.3972; ff: 0.3148 | **unmet** |
| det_g_ratio | 0.86 to 0.89 | ratio | schematic | tt: 0.8713; ss: 0.8679; ff: 0.873 | met |
| lf_pole | ≥ 24.2 | MHz | schematic | tt: 40.03; ss: 28.63; ff: 61.94 | met |
| det_shift_refi | -0.5 to 0.5 | ps/ps | schematic | tt: 0.1569; ss: 0.1567; ff: 0.1446 | met |
| det_shift_refib | -0.5 to 0.5 | ps/ps | schematic | tt: 0.1569; ss: 0.1567; ff: 0.1445 | met |
| det_shift_refq | -0.5 to 0.5 | ps/ps | schematic | tt: 0.2114; ss: 0.2358; ff: 0.1872 | met |
| det_shift_refqb | -0.5 to 0.5 | ps/ps | schematic | tt: 0.2114; ss: 0.2358; ff: 0.1872 | met |
| det_shift_divi | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1658; ss: -0.1733; ff: -0.1493 | met |
| det_shift_divib | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1658; ss: -0.1734; ff: -0.1494 | met |
| det_shift_divq | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1779; ss: -0.1926; ff: -0.1545 | met |
| det_shift_divqb | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1779; ss: -0.1926; ff: -0.1545 | met |
| cmp_offset | -1 to 1 | mV | schematic | tt: -0.0006104; ss: -0.0006104; ff: -0.0006104 | met |
| cmp_kickback | ≤ 0.2 | mV | schematic | tt: 0.0311; ss: 0.0284; ff: 0.03221 | met |
| div2_duty | 49 to 51 | % | schematic | tt: 50.07; ss: 50.35; ff: 49.9 | met |
| div78_duty_n28 | 49.8 to 50.2 | % | schematic | tt: 49.96; ss: 50.02; ff: 49.94 | met |
| div78_duty_n32 | 49.8 to 50.2 | % | schematic | tt: 49.98; ss: 50.02; ff: 49.96 | met |
| div_iq_n28 | -2 to 2 | ps | schematic | tt: 0.3414; ss: -1.161; ff: 0.8769 | met |
| div_iq_n32 | -2 to 2 | ps | schematic | tt: 0.4767; ss: -0.3082; ff: 0.7563 | met |
| div_compl_skew | ≤ 1 | ps | schematic | tt: 0.2483; ss: 0.4296; ff: 0.1705 | met |
| div2_fmax | ≥ 16 | GHz | schematic | tt: 40; ss: 28; ff: 46 | met |
| div78_fmax | ≥ 8 | GHz | schematic | tt: 30; ss: 22; ff: 35 | met |
| div_restart | ≥ 1 | pass | schematic | tt: 1; ss: 1; ff: 1 | met |

<!-- /RESULTS -->

Plots: `doc/plots/phase_noise.png`, phase noise at 8.0 GHz by source at tt, the jitter
budget's estimate (written by `scripts/plot_phase_noise.py`, run folder named in its caption);
`doc/plots/tuning.png`, the loaded ring's bands and VCTRL tuning at tt (written by
`scripts/plot_tuning.py` from its own ring-bench runs, at commit 9fb6fae's ring bench);
`doc/plots/lock_transient.png`, phase error, VCTRL − VMID and fine code of the whole transistor
loop at tt, N = 32 (written by `scripts/plot_lock.py` from the waveform of the sign-off run named
above, bench loop at tt, N = 32).

## Use

| command | what it does |
|---|---|
| `make test` | the test command: the measurements' tests (`make unit`, pytest), `signoff run signoff/quadlock.toml`, then prints `signoff/pending` |
| `make loop CORNER=tt N=32` | the closed loop on transistors with the co-simulated logic from its preset state (CORNER: tt, ss, ff; N: 28, 32) |
| `make blocks CORNER=ff` | ring, divider, detector, comparator and reference-path benches |
| `make model CORNER=tt N=28` | the real-number model around the real logic: the blocks are simulated at the corner first, then jitter transfer, cold start and relock |
| `make standby CORNER=tt` | sleep, a 25 °C drift, wake and relock on the model |
| `make budget CORNER=tt` | the jitter estimate by source, 10 kHz to 100 MHz at 8.0 GHz (about 5 minutes; `--measure-loop` takes the loop from the ring and detector benches run there) |
| `make rtl` | the logic bench under Icarus and Verilator, with the closed-loop cases around the model |
| `make unit` | the known-answer tests of the project's measurements |
| `make wires2x` | block benches and the loop at tt with each local net's wire load at 0.15 fF and at 0.3 fF; each row's margin at both side by side, also in build/wires2x/table.md (`JOBS=2` two benches at once, `BENCHES=ring,divider` a few) |
| `make datasheet` | not built yet: it stops with an error, and `signoff/pending` lists it |

A wrong `CORNER` or `N` stops with an error naming the allowed values, before anything runs.

## Simulation cost

One closed-loop run (`make loop CORNER=tt N=32`, the bench `loop`) simulates 88 reference cycles
at a maximum step of 2 ps: 2 in reset, 16 of bias settle with the ring gated, and 70 from the
preset state, of which the last 32 are judged. Before it, the ring bench's search finds the codes
and a short start run finds where DIV_I starts, so that the release can be placed for a 200 ps
phase step. The model's block simulations run beside it in a second process.

| corner, N | time points | Newton iterations | transient analysis | whole run (wall) |
|---|---|---|---|---|
| tt, 32 | 181,068 | 620,844 | 1,734 s | 39.1 min |
| tt, 28 | 181,071 | 609,435 | 1,736 s | 39.6 min |
| ss, 32 | 181,081 | 592,041 | 1,492 s | 37.5 min |
| ss, 28 | 181,058 | 587,294 | 1,479 s | 37.5 min |
| ff, 32 | 183,078 | 636,892 | 1,566 s | 38.6 min |
| ff, 28 | 182,774 | 626,691 | 1,561 s | 38.7 min |

These are from the clean-clone run named under Results, with every bench sharing the 8 cores
(about 9.6 ms a time point). A run is over the 30 minutes that the specification allows one
corner's run, and this is listed in `signoff/pending`. In that run the spec check took 2,652 s,
the six planted faults 1,591 s, and the whole `.ci/run` 71 minutes on 8 cores. `make model` takes 7 to 11
minutes a corner, most of it the block simulations, and `make budget` about 5 minutes.

## Sign-off

The project needs the sign-off command `signoff` (on this machine's PATH; `signoff help`). It is
the project's sign-off: `make test` runs `signoff run signoff/quadlock.toml`, which simulates every
bench at every corner of the locked limits file, compares the project's copy of that file with
the locked one, and plants the faults under `tests/faults/`. Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. Until then the verdict is SIGNOFF OPEN: every failing item is
in `signoff/pending` with its value and reason.

## Requirements

ngspice 45 with OSDI and XSPICE d_cosim, the ASAP7 models under `$PDK_ROOT/asap7`, Icarus Verilog
13, Verilator 5, GNU make, Python 3.11 with numpy, matplotlib and pytest (`requirements.txt`), and
`signoff`. `.ci/run` installs what is missing and runs `make test`.

## Repository

`spice/` cells (one leaf a file) and the parents `vco.sp`, `pll_analog.sp`; `spice/behav/`
behavioural stand-ins with the same names and ports; `rtl/` the logic and its benches `rtl/tb/`;
`model/` the real-number blocks around the logic; `benches/` plain ngspice decks and the
co-simulation wrapper; `scripts/quadlock.py` the command benches (`scripts/qlk/`),
`scripts/budget.py` the jitter estimate; `signoff/` the sign-off configuration, the locked
limits' copy and the pending list; `tests/` the measurements' known-answer tests (`tests/cases/`
inputs the project writes) and `tests/faults/` the planted faults; `doc/` design notes, review
table and plots.
