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

Every block is in transistors. The closed loop runs in ngspice with the logic co-simulated, as
the specification's two runs: a settling run with the ring, its banks, out_buf and the dividers
as phase-domain cells fitted to the ring bench at the corner (every other block on
transistors), then ten reference cycles of the whole transistor loop started in lock.
What is still open is listed in `signoff/pending`, each row with its reason.

## Block diagram

```
 REF 250 MHz sine, 0 dBm from 50 ohm
   |  50 ohm to vss at the pin
 ref_ppf (CR: I, RC: Q, ref/2: late) --> ref_buf x3 --> REF_I/Ib, REF_Q/Qb ------------------+
                                          | REF_I (REF_CK), REF_L (REF_CK_LATE)                 |
                                          v                                                     v
            +--------------- logic <------ cmp_sa (auto-zeroed; RC from qspd outp/outn)  qspd <-- DIV_I/Ib, DIV_Q/Qb
            | t[14:0] coarse  (SV)  <-- DIV_I, DIV_Q (quadrant count)  ^                   |              ^
            | f[7:0] fine     ota_en, park, gsel, ring_en, div_en     |    ota + loop_filter (VREF_LF)    |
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
| 4 | wake check | running | on | free |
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

Standby keeps the codes and the step level; VCTRL is parked only there. At wake the OTA turns on
with VCTRL free (so VCTRL returns to its lock level, G·Vos off VREF_LF, and the count does not read
the OTA's offset as drift, DR-46), and after the 16-cycle pull-in quadrant counts over 16 cycles are
read. The first window that counts, or a window after the first in which the comparator gave one
sign only (a drift inside the analog range), ends the check and tracking restarts at 1 LSB; four
clean windows resume the held level and hand their clean count to the lock detector. A band search that was
needed at standby (a channel write, or standby entered during a search) runs first.

While tracking, a window that counts at level 2 or finer restarts the step at 1 LSB. Three
slipping windows in a row run the fine search again at the current band.

### Step levels

The integral path moves the fine accumulator (8 integer bits and 8 fractional bits) by
2^-level LSB. The step starts at 1 LSB (level 0) and halves at each reversal of the
comparator's decision down to 1/256 LSB (level 8). At levels 0 and 1 it steps every second
cycle. Since the decision turns about one loop lag (WAIT cycles) after the code has crossed, a
reversal there steps back WAIT/2 of the old steps, plus one for every 16 walked since the last
reversal (at most 2 more), never more than were taken since it, and then holds 16 cycles; the
first sign after the hold starts a new walk at the same level. At levels 2 to 8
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

Every figure below comes from one run of `make test` (signoff run signoff/quadlock.toml in .ci/run on a clean clone of d0d2319 with an empty HOME, 05:07 to 06:10 UTC, 62.8 minutes, SIGNOFF OPEN: spec 65 of 71 items, every failing row in signoff/pending; faults 7 of 7); values.csv and
report.json of that run are the source.
Where a row has no value, its bench is not
built yet or the run gave none (the state says which). `signoff/pending` gives each
open row's reason. Unmet rows are marked **unmet**.

| row | limit | unit | from | values (corner, condition) | state |
|---|---|---|---|---|---|
| range_7g0 | 0.25 to 0.75 | of span | schematic | tt temp=0: 0.6088; tt temp=100: 0.6581; ss temp=0: 0.623; ss temp=100: 0.6595; ff temp=0: 0.6615; ff temp=100: 0.7147 | met |
| range_8g0 | 0.25 to 0.75 | of span | schematic | tt temp=0: 0.5979; tt temp=100: 0.6634; ss temp=0: 0.4728; ss temp=100: 0.4947; ff temp=0: 0.6413; ff temp=100: 0.7122 | met |
| spur_fref | ≤ -35 | dBc | settling run (ring and dividers phase-domain, the rest schematic) | tt ndiv=28: -81.47; tt ndiv=32: -65.66; ss ndiv=28: -67.13; ss ndiv=32: -66.01; ff ndiv=28: -68.39; ff ndiv=32: -64.96 | met |
| spur_2fref | ≤ -35 | dBc | settling run (ring and dividers phase-domain, the rest schematic) | tt ndiv=28: -74.63; tt ndiv=32: -81.76; ss ndiv=28: -71.4; ss ndiv=32: -74.38; ff ndiv=28: -79.3; ff ndiv=32: -75.61 | met |
| spur_4fref | ≤ -35 | dBc | settling run (ring and dividers phase-domain, the rest schematic) | tt ndiv=28: -88.08; tt ndiv=32: -84.58; ss ndiv=28: -79.51; ss ndiv=32: -78.56; ff ndiv=28: -101.8; ff ndiv=32: -92.8 | met |
| phase_error | ≤ 25 | ps | settling run (ring and dividers phase-domain, the rest schematic) | tt ndiv=28: 4.385; tt ndiv=32: 4.456; ss ndiv=28: 4.295; ss ndiv=32: 4.073; ff ndiv=28: 2.647; ff ndiv=32: 2.355 | met |
| phase_error_mismatch | ≤ 25 | ps | schematic | tt: 12.44; ss: 19.05; ff: 10.17 | met |
| lock_tt | ≥ 1 | flag | settling run and schematic check run | tt ndiv=28: 1; tt ndiv=32: 1 | met |
| lock | ≥ 1 | flag | settling run and schematic check run | tt ndiv=28: 1; tt ndiv=32: 1; ss ndiv=28: 1; ss ndiv=32: 1; ff ndiv=28: 1; ff ndiv=32: 1 | met |
| power | ≤ 20 | mW | schematic check run | tt ndiv=32: 1.425 | met |
| duty_low | ≥ 48 | % | schematic | tt ndiv=28: 49.24; tt ndiv=32: 48.98; ss ndiv=28: 48.73; ss ndiv=32: 48.72; ff ndiv=28: 48.78; ff ndiv=32: 48.92 | met |
| duty_high | ≤ 52 | % | schematic | tt ndiv=28: 50.88; tt ndiv=32: 50.79; ss ndiv=28: 50.71; ss ndiv=32: 50.76; ff ndiv=28: 50.43; ff ndiv=32: 50.61 | met |
| jtf_bandwidth | 12 to 25 | MHz | model | tt: 20.53; ss: 15.7; ff: 15.48 | met |
| jtf_peaking | ≤ 1.5 | dB | model | tt: 0.019; ss: 0.039; ff: 0 | met |
| jitter | ≤ 4 | ps | model | tt: 2.63; ss: 2.881; ff: 2.582 | met |
| relock | ≤ 1 | us | model | tt: 0.776; ss: 0.66; ff: 0.848 | met |
| coldstart | ≤ 10 | us | model | tt: 4.372; ss: 3.496; ff: 3.896 | met |
| model_settle | ≤ 20 | % | model against the quiet run | tt ndiv=28: 0; tt ndiv=32: 0; ss ndiv=28: 0; ss ndiv=32: 0; ff ndiv=28: 0; ff ndiv=32: 0 | met |
| model_overshoot | ≤ 20 | % | model against the quiet run | tt ndiv=28: 34.08; tt ndiv=32: 9.18; ss ndiv=28: 31.23; ss ndiv=32: 24.78; ff ndiv=28: 94.81; ff ndiv=32: 99.42 | **unmet** |
| model_fine | ≤ 2 | LSB | model against the settling run | tt ndiv=28: 0.031; tt ndiv=32: 0.062; ss ndiv=28: 0.062; ss ndiv=32: 0.031; ff ndiv=28: 0; ff ndiv=32: 0.281 | met |
| fom | ≤ -218 | dB | model jitter, schematic power | tt ndiv=32: -230.1 | stretch: met |
| spur_2fref_stretch | ≤ -45 | dBc | settling run (ring and dividers phase-domain, the rest schematic) | tt ndiv=28: -74.63; tt ndiv=32: -81.76; ss ndiv=28: -71.4; ss ndiv=32: -74.38; ff ndiv=28: -79.3; ff ndiv=32: -75.61 | stretch: met |
| logic_bench | ≤ 0 | failures | logic | tt: 0 | met |
| flow_setup | ≥ 0 | ns | logic | tt: 0.0653 | met |
| flow_hold | ≥ 0 | ns | logic | tt: 0.0124 | met |
| flow_drc | ≤ 0 | errors | logic | tt: 0 | met |
| coarse_step | ≤ 6.5 | % | schematic | tt: 6.392; ss: 6.607; ff: 6.421 | **unmet** |
| coarse_coverage | ≥ 2.6 | ratio | schematic | tt: 2.644; ss: 2.679; ff: 2.626 | met |
| fine_span | ≥ 16 | % | schematic | tt: 20.8; ss: 22; ff: 18.32 | met |
| fine_rule | ≥ 0 | % | schematic | tt: 5.02; ss: 5.785; ff: 2.481 | met |
| fine_monotonic | ≥ 0 | LSB | schematic | tt: 1.035; ss: 0.793; ff: 1.287 | met |
| ring_kvco | 0.8 to 1.25 | GHz/V | schematic | tt temp=0: 1.124; tt temp=100: 0.9422; ss temp=0: 1.073; ss temp=100: 0.8719; ff temp=0: 1.109; ff temp=100: 0.9438 | met |
| ring_power | ≤ 2 | mW | schematic | tt: 0.4585; ss: 0.3319; ff: 0.6514 | met |
| drift_hold_7g0 | 0.0627 to 0.9412 | of span | schematic | tt temp=0: 0.6581; tt temp=100: 0.6088; ss temp=0: 0.6595; ss temp=100: 0.623; ff temp=0: 0.7147; ff temp=100: 0.6615 | met |
| drift_hold_8g0 | 0.0627 to 0.9412 | of span | schematic | tt temp=0: 0.6634; tt temp=100: 0.5979; ss temp=0: 0.4947; ss temp=100: 0.4728; ff temp=0: 0.7123; ff temp=100: 0.6413 | met |
| ref_iq_error | -2 to 2 | ps | schematic | tt: 0.8708; ss: 2.324; ff: -2.572 | **unmet** |
| ref_skew_i | ≤ 1 | ps | schematic | tt: 0.3514; ss: 0.3677; ff: 0.2793 | met |
| ref_skew_q | ≤ 1 | ps | schematic | tt: 0.1017; ss: 0.06124; ff: 0.0402 | met |
| ref_duty_i | 49.9 to 50.1 | % | schematic | tt: 49.94; ss: 49.97; ff: 50.09 | met |
| ref_duty_q | 49.9 to 50.1 | % | schematic | tt: 49.94; ss: 50.08; ff: 50 | met |
| vmid_ripple | ≤ 0.1 | mV | schematic | tt: 0.00825; ss: 0.01291; ff: 0.006438 | met |
| bias_startup | ≥ 1 | pass | schematic | tt: 1; ss: 1; ff: 1 | met |
| det_ripple_2f | ≤ -30 | dB | schematic | tt: -48.11; ss: -44.92; ff: -49 | met |
| det_cm_spread | ≤ 20 | mV | schematic | tt: 18.09; ss: 18.78; ff: 17.79 | met |
| det_kpdg | 0.32 to 0.5 | V/rad | schematic | tt: 0.4145; ss: 0.4464; ff: 0.3891 | met |
| det_g_ratio | 0.86 to 0.89 | ratio | schematic | tt: 0.8743; ss: 0.8734; ff: 0.8744 | met |
| lf_pole | ≥ 24.2 | MHz | schematic | tt: 36.5; ss: 25.72; ff: 56.9 | met |
| ota_offset | ≤ 6 | mV | schematic | tt: 38.78; ss: 35.22; ff: 42.87 | **unmet** |
| cmp_share | ≤ 3 | ps | schematic | tt: 2.562; ss: 3.761; ff: 2.059 | **unmet** |
| ref_width_sigma | ≤ 5 | ps | schematic | tt: 47.8; ss: 46.08; ff: 59.73 | **unmet** |
| det_shift_refi | -0.5 to 0.5 | ps/ps | schematic | tt: 0.1658; ss: 0.1657; ff: 0.1705 | met |
| det_shift_refib | -0.5 to 0.5 | ps/ps | schematic | tt: 0.1657; ss: 0.1657; ff: 0.1704 | met |
| det_shift_refq | -0.5 to 0.5 | ps/ps | schematic | tt: 0.202; ss: 0.2244; ff: 0.1868 | met |
| det_shift_refqb | -0.5 to 0.5 | ps/ps | schematic | tt: 0.202; ss: 0.2245; ff: 0.1868 | met |
| det_shift_divi | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1536; ss: -0.1659; ff: -0.1531 | met |
| det_shift_divib | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1536; ss: -0.1659; ff: -0.1531 | met |
| det_shift_divq | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1769; ss: -0.1944; ff: -0.1561 | met |
| det_shift_divqb | -0.5 to 0.5 | ps/ps | schematic | tt: -0.1768; ss: -0.1944; ff: -0.1561 | met |
| cmp_threshold | -0.5 to 0.5 | mV | schematic | tt temp=0: 0.003398; tt temp=100: 0.0007612; ss temp=0: 0.008638; ss temp=100: 0.00299; ff temp=0: -0.001218; ff temp=100: -0.001924 | met |
| cmp_threshold_cm_low | -0.5 to 0.5 | mV | schematic | tt: 0.002597; ss: 0.002812; ff: -0.02221 | met |
| cmp_threshold_cm_high | -0.5 to 0.5 | mV | schematic | tt: 0.002751; ss: 0.003025; ff: -0.001218 | met |
| cmp_kpd_loss | ≤ 5 | % | schematic | tt: 3.214; ss: 3.72; ff: 2.371 | met |
| cmp_pole | 8 to 20 | MHz | schematic | tt: 12.59; ss: 8.755; ff: 19.61 | met |
| div2_duty | 49 to 51 | % | schematic | tt: 49.98; ss: 50.21; ff: 49.84 | met |
| div78_duty_n28 | 49.8 to 50.2 | % | schematic | tt: 49.95; ss: 50.01; ff: 49.94 | met |
| div78_duty_n32 | 49.8 to 50.2 | % | schematic | tt: 49.97; ss: 50; ff: 49.95 | met |
| div_iq_n28 | -2 to 2 | ps | schematic | tt: 0.07537; ss: -1.109; ff: 0.5369 | met |
| div_iq_n32 | -2 to 2 | ps | schematic | tt: 0.06451; ss: -0.5296; ff: 0.3298 | met |
| div_compl_skew | ≤ 1 | ps | schematic | tt: 0.3587; ss: 0.5695; ff: 0.2778 | met |
| div2_fmax | ≥ 16 | GHz | schematic | tt: 34; ss: 28; ff: 46 | met |
| div78_fmax | ≥ 8 | GHz | schematic | tt: 30; ss: 22; ff: 35 | met |
| div_restart | ≥ 1 | pass | schematic | tt: 1; ss: 1; ff: 1 | met |
| clk_out_edge | ≤ 20 | ps | schematic | tt ndiv=28: 10.69; tt ndiv=32: 10.72; ss ndiv=28: 17.09; ss ndiv=32: 17.05; ff ndiv=28: 7.943; ff ndiv=32: 7.813 | met |

<!-- /RESULTS -->

### Static phase error under mismatch, by block

The row phase_error_mismatch measures DIV_I's phase against REF_I's at the detector, each taken
at its pulse's centre (the mean of its rise and fall, which is what the detector's XORs weigh),
less the ideal detector's balance, as |mean| + 3σ over 30 fixed seeds. A trip offset that moves a
pulse's rise late and its fall early by the same time leaves its centre, and so the balance, where
it was; a delay common to every REF or every DIV phase cancels. The loop bench's phase_error reads
the same phase in its settling run. Each block's share is its seeds' move of that phase, from
weights measured one at a time at the corner; `fref_alias` is what the comparator samples once a
cycle of the f_ref ripple that the REF pulse widths leave on the detector's output. The total is
of the seeds' sums, not the sum of the shares. Whole chains of single seeds (the nominal, the seed
of largest total and the seed of widest REF pulse, every cell of the seed varied at once and the
comparator sampling as in the loop) check the sums and print VCTRL's f_ref ripple.

From the mismatch bench of the clean-clone run of d0d2319 named under Results (30 fixed seeds, |mean| + 3σ of each
block's share in ps). The whole chains there were seeds 0, 9 and 15 at tt, 0, 13 and 15 at ss, 0 and 15 at ff. Seed 9's
chain at tt balances at +26.46 ps against its sum of +10.68 ps, so the row's 12.44 ps is not confirmed by the chains:
one-at-a-time shares do not see how seed 9's bias lines (36 to 89 mV off nominal) act with its own qspd and comparator
(*meiri-quadlock: design notes*, item 103; `signoff/pending`, phase_error_whole_chains). The widest REF pulse (seed
15) puts 4.2 to 6.1 mV of f_ref on VCTRL, past its 1 mV budget, though its spur estimate stays under −35 dBc (DR-53).

| share | tt | ss | ff | budget |
|---|---|---|---|---|
| reference buffers | 8.53 | 13.03 | 4.86 | 12 |
| qspd (with its sampled ripple) | 2.87 | 4.15 | 2.70 | 11 with the bias |
| bias lines (each seed's own levels) | 0.61 | 1.91 | 1.03 | (with qspd) |
| comparator (row cmp_share, 3 ps) | 2.56 | 3.76 | 2.06 | 3 |
| divider I/Q | 2.40 | 3.37 | 1.72 | 3 |
| f_ref ripple sampled by the comparator (fref_alias) | 2.78 | 1.77 | 5.95 | none |
| OTA (its seeds' movement of the detector's balance) | 0.0002 | 0.0008 | 0.0001 | none |
| nominal | 1.14 | 2.54 | -0.62 | 2 |
| **total (row phase_error_mismatch, 25 ps)** | **12.44** | **19.05** | **10.17** | 25 |
| REF pulse width sigma, the wider path, ps (row ref_width_sigma, 5 ps) | 47.80 | 46.08 | 59.73 | 5 |
| VCTRL's shift G·Vos, mV | 24.07 | 22.97 | 25.27 | inside ±190 |
| detector output common mode less VMID, mV (row det_cm_spread, 20 mV) | 18.09 | 18.78 | 17.79 | 20 |
| whole chains: largest difference from the sum of shares, ps | 15.78 | 0.70 | 1.61 | 1 |
| whole chains: largest VCTRL f_ref ripple, mV peak | 4.80 | 4.22 | 6.06 | 1 |
| whole chains: worst f_ref spur, dBc (estimate at 1 GHz/V) | -40.35 | -41.48 | -38.33 | −35 |

Read with the table: the loop is the specification's two runs (a settling run with the ring and
dividers as phase-domain cells fitted at the corner and every other block on transistors, then
ten cycles of the whole transistor loop started in lock), and beside the settling run a 40-cycle
quiet run from a whole fine code at level 8 for the model comparison; spurs and phase error come
from the settling run, model_settle and model_overshoot from the quiet run, power from the
transistor run. In the run named above all six points locked (settling runs within 1.56 to
6.11 ps in the last 32 cycles at level 8, check runs counting N in each DIV_I cycle with the
right sign), and the run ended SIGNOFF OPEN (the six failing spec rows pending, the planted
faults 7 of 7 caught). The flow rows come from the routed logic in the same run: setup slack
0.0653 ns at the slow corner, hold slack 0.0124 ns at the fast one (5 % derate, each corner in a
session of its own), 0 routing violations, 346 um2 of cells in a 749.54 um2 core, 0.718 mW at the
fast corner's default activity. The routed logic has no LVS (`signoff/pending`, flow_lvs).

Plots: `doc/plots/phase_noise.png`, phase noise at 8.0 GHz by source at tt, the jitter
budget's estimate (written by `scripts/plot_phase_noise.py`, run folder named in its caption; it
predates the saturated footer and has not been redrawn); `doc/plots/tuning.png`, the loaded ring's
bands and VCTRL tuning at tt (written by `scripts/plot_tuning.py` from its own ring-bench runs, at
commit 9fb6fae's ring bench, the first cut's ring: not redrawn for the new footer);
`doc/plots/lock_transient.png`, phase error, VCTRL − VREF_LF, fine code and step level of the
settling run at tt, N = 32 (written by `scripts/plot_lock.py` from the waveform of the clean-clone
run of 94c23f6, before the phase was read at the pulses' centres; not redrawn): the step of 195 ps settles in about 11 cycles, VCTRL − VREF_LF dips a
few mV at the release and peaks near +85 mV at 10 ns, and the level reaches 8 at about 270 ns,
before the judged window (472 to 600 ns); in lock the fine code toggles 155/156 (ΣΔ, DR-42).

## Use

| command | what it does |
|---|---|
| `make test` | the test command: the measurements' tests (`make unit`, pytest), `signoff run signoff/quadlock.toml`, the run's CPU and wall time by bench (`make cputime`), then `signoff/pending` |
| `make loop CORNER=tt N=32` | the closed loop with the co-simulated logic from its preset state: the settling run (ring and dividers as phase-domain cells fitted at the corner, the rest on transistors), beside it a 40-cycle quiet run from a whole fine code at level 8 for the model comparison, and ten cycles of the whole transistor loop started in lock (CORNER: tt, ss, ff; N: 28, 32) |
| `make blocks CORNER=ff` | ring, divider, detector, comparator, buffer (at `N`, default 32) and reference-path benches |
| `make model CORNER=tt N=28` | the real-number model around the real logic: the blocks are simulated at the corner first, then jitter transfer, cold start and relock |
| `make standby CORNER=tt` | sleep, a 25 °C drift, wake and relock on the model |
| `make budget CORNER=tt` | the jitter estimate by source, 10 kHz to 100 MHz at 8.0 GHz (about 5 minutes; `--measure-loop` takes the loop from the ring and detector benches run there) |
| `make rtl` | the logic bench under Icarus and Verilator, with the closed-loop cases around the model |
| `make flow` | the logic (`quadlock_ctrl`) through the stock ORFS asap7 flow at REF_CK's 4 ns, then timed at the slow and fast Liberty corners with a 5 % derate; prints setup and hold slack, routing violations, area and power |
| `make cputime` | CPU and wall time of every bench run of the last `signoff run`, by bench and point, from the simulators' own CPU |
| `make unit` | the known-answer tests of the project's measurements |
| `python3 scripts/quadlock.py mismatch --corner tt allchains` | the mismatch bench with whole chains of the nominal, the three seeds of largest total and the three of widest REF pulse (about 250 s of CPU a chain; CI runs one of each) |
| `make wires2x` | block benches and the loop at tt with each local net's wire load at 0.15 fF and at 0.3 fF; each row's margin at both side by side, also in build/wires2x/table.md (`JOBS=4` four bench runs at once, `POINTS=2` a bench's two N at once, `BENCHES=ring,divider` a few) |
| `make datasheet` | not built yet: it stops with an error, and `signoff/pending` lists it |

A wrong `CORNER` or `N` stops with an error naming the allowed values, before anything runs.

## CI time

`.ci/run` is `make test`: the known-answer tests, then `signoff run signoff/quadlock.toml`, which
runs every bench at every corner and condition of the rows that read it (eight bench processes at
once, in the order of the rows, the locked file's first), then reruns each planted fault's row at
every corner. Every simulator that a bench starts first takes one of the machine's cores
(`common.Cores`, a lock file a core shared by every bench process), so no more simulators run
than there are cores; the loop bench's runs, and at tt, N = 32 its model side, go first to a
free core. Each simulator's own CPU time (user and system, from the kernel at its end) is written
beside its run, and `make cputime` adds them up by bench and point: `make test` prints that
table after the sign-off run.

The latest clean-clone `.ci/run`, of d0d2319 with an empty HOME (05:07 to 06:10 UTC, nothing else
running on the machine), took 3,767 s (62.8 minutes) of wall time and 28,070 s of CPU (user
27,761 s and system 309 s, `/usr/bin/time` of the whole `.ci/run`): the spec check 3,073 s, the
planted faults 650 s (7 of 7 caught). Its verdict was SIGNOFF OPEN, `make test` exiting 0. That is
over the 60 minutes aimed at: against the run of 94c23f6 below, the mismatch bench's whole chains
(three chains a corner at about 250 s of CPU each, and 58 s for the bias chains) took it from
2,476 to 5,132 s of CPU, the loop bench's quiet runs (180 to 240 s a point) and longer settling
runs from 7,697 to 9,157 s, and the model bench from 3,233 to 3,755 s; the CPU over 8 cores,
58.3 minutes, is the floor of the wall time. The next cuts: whole chains at tt alone in CI, the
rest outside it (about 1,500 s of CPU), and the settling run's points: 172,054 at tt, N = 32
here against the 140,491 of the phases table that this README gave before, a rise whose cause
was not examined. The table by bench below is from this run.

The clean-clone run of 94c23f6 with an empty HOME (22:25 to 23:19 UTC) took 2,874 s (47.9
minutes) of wall time and 21,341 s of CPU, SIGNOFF FAIL on the jitter row (mended since) and
div_compl_skew (mended since in div2_iq, *meiri-quadlock: design notes*, item 95).

The clean-clone `.ci/run` of 7682471 with an empty HOME (15:12 to 15:55 UTC, nothing else
running on the machine) took 2,600 s (43.3 minutes) of wall time and 19,011 s (317 minutes) of
CPU (user 18,786 s and system 225 s, `/usr/bin/time` of the whole `.ci/run`): the spec check
2,086 s, the planted faults 489 s, the known-answer tests and the venv the rest. Its verdict was
SIGNOFF OPEN: the spec check's four failing rows (phase_error_mismatch, model_overshoot,
coarse_step, ota_offset) are in `signoff/pending`, and the faults passed, 7 of 7. Its CPU over the
8 cores, 39.6 minutes, is the floor of its wall time; the run took 3.7 minutes more.

That is 60 minutes with 17 to spare on the machine of that afternoon, and not on every day's
machine: the same deck ran at half the speed that morning. The ff, N = 28 settling run, the same
deck of 150,443 points in both, took 3.40 ms a point in this run and 7.0 to 7.4 ms a point in the
clean-clone run of bacaf7d (09:13 to 10:19 UTC the same day, 3,937 s of wall time on 29,288 s of
CPU, with no model bench and no model side in the loop bench: both stopped at a merge error,
`doc/design-notes.md` item 78). If every run had slowed as much, this run's CPU would be about
38,000 s and its floor about 79 minutes. A second clean-clone run, of ecdeec0 (the commit that
wrote this section; no bench changed), 16:14 to 17:01 UTC, took 2,815 s (46.9 minutes) on
20,896 s of CPU, its settling runs at 3.85 to 3.99 ms a point, and printed SIGNOFF OPEN with
every one of report.json's 68 figures equal to the first run's. Before the cuts, the clean-clone run of ee4cc72 took
6,146 s (102.4 minutes) on 41,909 s of CPU.

<!-- CPU: generated by scripts/cputime.py --readme -->

From the clean-clone run of d0d2319 (05:07 to 06:10 UTC, 62.8 minutes, SIGNOFF OPEN).

| stage | bench | point | simulator runs | CPU s | wall s |
|---|---|---|---|---|---|
| faults/acc_sign_inverted/run | rtl | tt | 33 | 683 | 259 |
| faults/bias_startup_removed/run | bias_start | ff | 1 | 37 (ngspice log) | 75 |
| faults/bias_startup_removed/run | bias_start | ss | 1 | 37 (ngspice log) | 74 |
| faults/bias_startup_removed/run | bias_start | tt | 1 | 37 (ngspice log) | 37 |
| faults/div7_retime_removed/run | divider | ff | 23 | 317 | 351 |
| faults/div7_retime_removed/run | divider | ss | 17 | 230 | 96 |
| faults/div7_retime_removed/run | divider | tt | 20 | 300 | 313 |
| faults/fine_msb_open/run | ring | ff | 28 | 311 | 232 |
| faults/fine_msb_open/run | ring | ss | 29 | 323 | 412 |
| faults/fine_msb_open/run | ring | tt | 29 | 326 | 535 |
| faults/qspd_path_off/run | detector | ff | 18 | 120 | 232 |
| faults/qspd_path_off/run | detector | ss | 18 | 111 | 275 |
| faults/qspd_path_off/run | detector | tt | 18 | 120 | 164 |
| faults/route_one_pass/run | flow | tt | 7 | 470 | 386 |
| faults/standby_clears_fine/run | rtl | tt | 33 | 403 | 343 |
| spec | bias_start | ff | 1 | 45 (ngspice log) | 45 |
| spec | bias_start | ss | 1 | 42 (ngspice log) | 42 |
| spec | bias_start | tt | 1 | 45 (ngspice log) | 45 |
| spec | buffer | ff_ndiv_28 | 37 | 212 | 584 |
| spec | buffer | ff_ndiv_32 | 37 | 192 | 756 |
| spec | buffer | ss_ndiv_28 | 36 | 172 | 246 |
| spec | buffer | ss_ndiv_32 | 36 | 157 | 233 |
| spec | buffer | tt_ndiv_28 | 36 | 176 | 138 |
| spec | buffer | tt_ndiv_32 | 36 | 172 | 319 |
| spec | comparator | ff | 6 | 35 | 75 |
| spec | comparator | ff_temp_0 | 3 | 20 | 20 |
| spec | comparator | ff_temp_100 | 3 | 18 | 18 |
| spec | comparator | ss | 6 | 46 | 41 |
| spec | comparator | ss_temp_0 | 3 | 19 | 19 |
| spec | comparator | ss_temp_100 | 3 | 19 | 19 |
| spec | comparator | tt | 6 | 37 | 22 |
| spec | comparator | tt_temp_0 | 3 | 19 | 20 |
| spec | comparator | tt_temp_100 | 3 | 23 | 23 |
| spec | detector | ff | 18 | 88 | 89 |
| spec | detector | ss | 18 | 81 | 82 |
| spec | detector | tt | 18 | 89 | 90 |
| spec | divider | ff | 23 | 283 | 139 |
| spec | divider | ss | 17 | 269 | 125 |
| spec | divider | tt | 20 | 306 | 151 |
| spec | flow | tt | 7 | 947 | 651 |
| spec | loop | ff_ndiv_28 | 72 | 1537 | 1188 |
| spec | loop | ff_ndiv_32 | 72 | 1507 | 1164 |
| spec | loop | ss_ndiv_28 | 73 | 1328 | 894 |
| spec | loop | ss_ndiv_32 | 69 | 1311 | 902 |
| spec | loop | tt_ndiv_28 | 72 | 1492 | 1136 |
| spec | loop | tt_ndiv_32 | 84 | 1982 | 1038 |
| spec | mismatch | ff | 122 | 1718 | 1794 |
| spec | mismatch | ss | 120 | 1845 | 1835 |
| spec | mismatch | tt | 120 | 1569 | 1080 |
| spec | model | ff | 147 | 1250 | 1043 |
| spec | model | ss | 138 | 1267 | 902 |
| spec | model | tt | 155 | 1238 | 1186 |
| spec | refpath | ff | 3 | 160 | 169 |
| spec | refpath | ss | 3 | 165 | 169 |
| spec | refpath | tt | 3 | 156 | 164 |
| spec | ring | ff | 28 | 292 | 235 |
| spec | ring | ff_temp_0 | 32 | 181 | 566 |
| spec | ring | ff_temp_100 | 30 | 173 | 379 |
| spec | ring | ss | 27 | 277 | 357 |
| spec | ring | ss_temp_0 | 29 | 157 | 357 |
| spec | ring | ss_temp_100 | 27 | 130 | 594 |
| spec | ring | tt | 29 | 277 | 513 |
| spec | ring | tt_temp_0 | 29 | 157 | 1020 |
| spec | ring | tt_temp_100 | 31 | 166 | 1005 |
| spec | rtl | tt | 33 | 336 | 329 |

| stage | bench | points | CPU s | longest wall s |
|---|---|---|---|---|
| faults/acc_sign_inverted/run | rtl | 1 | 683 | 259 |
| faults/bias_startup_removed/run | bias_start | 3 | 112 | 75 |
| faults/div7_retime_removed/run | divider | 3 | 846 | 351 |
| faults/fine_msb_open/run | ring | 3 | 960 | 535 |
| faults/qspd_path_off/run | detector | 3 | 350 | 275 |
| faults/route_one_pass/run | flow | 1 | 470 | 386 |
| faults/standby_clears_fine/run | rtl | 1 | 403 | 343 |
| spec | loop | 6 | 9157 | 1188 |
| spec | mismatch | 3 | 5132 | 1835 |
| spec | model | 3 | 3755 | 1186 |
| spec | ring | 9 | 1811 | 1020 |
| spec | buffer | 6 | 1081 | 756 |
| spec | flow | 1 | 947 | 651 |
| spec | divider | 3 | 858 | 151 |
| spec | refpath | 3 | 482 | 169 |
| spec | rtl | 1 | 336 | 329 |
| spec | detector | 3 | 259 | 90 |
| spec | comparator | 9 | 235 | 75 |
| spec | bias_start | 3 | 132 | 45 |

faults/acc_sign_inverted/run: 1 bench runs, CPU 683 s (11.4 min), span 259 s from the first start to the last end
faults/bias_startup_removed/run: 3 bench runs, CPU 112 s (1.9 min), span 112 s from the first start to the last end
faults/div7_retime_removed/run: 3 bench runs, CPU 846 s (14.1 min), span 447 s from the first start to the last end
faults/fine_msb_open/run: 3 bench runs, CPU 960 s (16.0 min), span 644 s from the first start to the last end
faults/qspd_path_off/run: 3 bench runs, CPU 350 s (5.8 min), span 396 s from the first start to the last end
faults/route_one_pass/run: 1 bench runs, CPU 470 s (7.8 min), span 386 s from the first start to the last end
faults/standby_clears_fine/run: 1 bench runs, CPU 403 s (6.7 min), span 343 s from the first start to the last end
spec: 50 bench runs, CPU 24183 s (403.1 min), span 3083 s from the first start to the last end
all: CPU 28007 s (466.8 min); over 8 cores 3501 s (58.3 min), the floor of the wall time; span 3733 s (62.2 min)

<!-- /CPU -->

The loop bench's phases at each point in the run named under Results (each line of the bench's
log; the model's side runs beside the settling run in a process of its own and is counted in the
bench's CPU above, not in the "whole bench" column; the quiet run runs beside the settling run on
a core of its own):

| corner, N | codes: wall, CPU | fit: wall, CPU | settling run: points, ms a point, CPU | quiet run: points, ms a point, CPU | check run: points, ms a point, CPU | whole bench: wall, CPU |
|---|---|---|---|---|---|---|
| tt, 32 | 38 s, 53 s | 20 s, 57 s | 172,054, 4.02, 690 s | 57,481, 4.15, 238 s | 36,049, 7.60, 273 s | 1037 s, 1317 s |
| tt, 28 | 43 s, 55 s | 65 s, 56 s | 169,681, 3.95, 668 s | 56,379, 3.95, 223 s | 36,051, 7.35, 264 s | 1136 s, 1272 s |
| ss, 32 | 30 s, 32 s | 53 s, 57 s | 150,070, 3.69, 552 s | 49,809, 3.61, 179 s | 36,050, 7.13, 256 s | 902 s, 1079 s |
| ss, 28 | 31 s, 50 s | 19 s, 49 s | 149,661, 3.74, 557 s | 50,050, 3.87, 193 s | 36,051, 6.98, 251 s | 894 s, 1103 s |
| ff, 32 | 101 s, 51 s | 60 s, 51 s | 182,889, 3.64, 665 s | 60,792, 3.84, 233 s | 37,894, 7.83, 295 s | 1163 s, 1299 s |
| ff, 28 | 54 s, 49 s | 144 s, 56 s | 182,892, 3.78, 690 s | 60,984, 3.75, 227 s | 37,836, 7.57, 286 s | 1187 s, 1311 s |

Every settling run passed the lock test (window spread 1.56 to 6.11 ps, at level 8 at every
point), every quiet run kept its fine code, and every check run counted N output cycles in each
of its DIV_I cycles.

### Before and after the cuts

Each cut was made on one bench at one corner on this machine while other working runs shared it,
so the CPU figures below (user and system seconds) are of those runs, before on the commit the
work started from (a307b22 for the first ten rows, 5a27761 or the ee4cc72 run's decks for the
rest) and after on the cut; every figure that a cut touched was compared
there (`doc/design-notes.md`, section "CI within 60 minutes, and the logic's flow", items 55 to
77), and the whole run's figures are compared with the table of results of 6387f7f below. In
that comparison one row crossed its limit: model_overshoot at ff, N = 32, 19.04 -> 57.13 %, where
the settling run's overshoot moved by about 0.1 ps with its new deck and the model's did not
(design notes item 79). The comparator's reference gap moved up by 0.1 to 6.1 uV (item 72), the
loop's spurs by up to 0.8 dB and its phase error by up to 0.08 ps; phase_error_mismatch (tt,
92.91 -> 92.93 ps), jitter (ss, 2.88 -> 2.879 ps), drift_hold_8g0 and clk_out_edge (ff, N = 28,
7.947 -> 7.943 ps) moved in their last printed digits, and every other row is equal.

| bench | cut | before → after, one run |
|---|---|---|
| loop | codes: fine 128 measured on the bands about the target only, then the ring bench's search (f6208cc) | codes 311 → 82 s (tt, N = 32), 377 → 91 s (ss, N = 28) |
| loop | check run from the reference's 180°, reset to 1 ns, 7 bias cycles (d404d40); reverted (f45265a), since both ff check runs stopped in the run above | 51,048 → 42,051 points, 631 → 418 s (ss, N = 28); 51,048 again since |
| loop | model side: the preset band alone, no OTA runs at the N = 28 gain for N = 32 (8588388, 3513352) | about 980 → 435 s (ff, N = 32) |
| model | the ring's kick runs with one reference copy (800943f) | kick runs 840 → 652 s, bench 2,075 → 1,885 s (ff) |
| ring | temperature ends: the bands about the two targets, holds from the band's curve (4f89332) | 425 → 265 s (tt, 0 °C) |
| ring | tt's own 25 °C: the 8 GHz search alone, where no range, Kvco or hold row is stated (baaee36, 8e77f9a) | 551 → 384 s (tt) |
| comparator | each run does what its temperature's rows judge (55f8651) | 239 → 75 s (tt), 186 s at tt, 0 °C |
| buffer | one copy a deck, side by side (8d0d081) | 360 → 234 s (tt, N = 32) |
| mismatch | OTA sweeps and dividers one a deck, reference units four a deck (a997303, 216d53a) | about 452 → 370 s (tt) |
| fault | `standby_clears_fine` judged on the logic bench (one run) instead of the model's relock row | three model benches one after another → one logic bench |
| loop | settling run: chgtol 1e-17 under a 10 ps ceiling at every corner, breakpoints every 2 ps through its first ns (1b58af9; item 77) | ff, N = 28: 285,247 → 150,443 points, 1,572 → 1,016 s; tt, N = 32: 190,321 → 140,491 points, 1,119 → 989 s (ee4cc72's decks by hand) |
| loop | check run: d404d40's start back with minbreak 0.1 fs (3cd1db9), the override's writes from the reset on and 4 bias cycles (81ce49a; items 73, 74) | ff, N = 28: 52,966 → 37,857 points, 651 → 517 s; tt, N = 32: 42,048 → 36,048 points |
| loop | model side from preset codes: nine detector phases and one gain, VCTRL −0.1 to +0.2 V (d6ed176, f42b3e5, 16aaab7; item 75) | extraction 548 → 334 s (tt, N = 32), 763 → 330 s (tt, N = 28) |
| model | ring-table runs as long as their count (858ab87; item 76); since 7682471 (item 78) the ring bench's own bound on each deck instead | planned ring time steps 286,450 → 269,256 (tt) with 858ab87's bounds; with the ring bench's, in the run named under Results: 273,035 (tt), 273,943 (ss, 286,706 with 858ab87's), 258,574 (ff, 243,113 with 858ab87's, 252,753 before it) |
| ring | each deck as long as its own point; ss at 100 °C and ff at 0 °C each part once (fa6206a; item 71) | nine points 1,310,884 → 842,452 time points, 4,694 → 2,974 s |
| comparator | the reference gap extrapolated from three 4-cycle windows after 20 (e2b5df2, e722f9c; item 72); ss at 100 °C and ff at 0 °C each part once (2f4fe23) | gap run 78,338 → 33,282 points, 212.8 → 85.9 s (tt, 0 °C) |
| rtl, divider | independent runs side by side (632a7c7 and the commit after; item 70) | wall only: logic bench 612 → 182 s |

Added: the flow bench (737 s of CPU in the run named under Results, 393 s more for its planted fault's rerun).

<!-- BEFORE-AFTER: generated by scripts/results.py --before -->

Before: the table of results at 207e8ab. After: the table above (signoff run signoff/quadlock.toml in .ci/run on a clean clone of d0d2319 with an empty HOME, 05:07 to 06:10 UTC, 62.8 minutes, SIGNOFF OPEN: spec 65 of 71 items, every failing row in signoff/pending; faults 7 of 7).

| row | before | after |
|---|---|---|
| range_7g0 | tt temp=0: 0.6088; tt temp=100: 0.6581; ss temp=0: 0.623; ss temp=100: 0.6595; ff temp=0: 0.6615; ff temp=100: 0.7147 | tt temp=0: 0.6088; tt temp=100: 0.6581; ss temp=0: 0.623; ss temp=100: 0.6595; ff temp=0: 0.6615; ff temp=100: 0.7147 |
| range_8g0 | tt temp=0: 0.5979; tt temp=100: 0.6634; ss temp=0: 0.4728; ss temp=100: 0.4947; ff temp=0: 0.6413; ff temp=100: 0.7122 | tt temp=0: 0.5979; tt temp=100: 0.6634; ss temp=0: 0.4728; ss temp=100: 0.4947; ff temp=0: 0.6413; ff temp=100: 0.7122 |
| spur_fref | tt ndiv=28: -81.47; tt ndiv=32: -65.66; ss ndiv=28: -67.13; ss ndiv=32: -66.01; ff ndiv=28: -68.39; ff ndiv=32: -64.96 | tt ndiv=28: -81.47; tt ndiv=32: -65.66; ss ndiv=28: -67.13; ss ndiv=32: -66.01; ff ndiv=28: -68.39; ff ndiv=32: -64.96 |
| spur_2fref | tt ndiv=28: -74.63; tt ndiv=32: -81.76; ss ndiv=28: -71.4; ss ndiv=32: -74.38; ff ndiv=28: -79.3; ff ndiv=32: -75.61 | tt ndiv=28: -74.63; tt ndiv=32: -81.76; ss ndiv=28: -71.4; ss ndiv=32: -74.38; ff ndiv=28: -79.3; ff ndiv=32: -75.61 |
| spur_4fref | tt ndiv=28: -88.08; tt ndiv=32: -84.58; ss ndiv=28: -79.51; ss ndiv=32: -78.56; ff ndiv=28: -101.8; ff ndiv=32: -92.8 | tt ndiv=28: -88.08; tt ndiv=32: -84.58; ss ndiv=28: -79.51; ss ndiv=32: -78.56; ff ndiv=28: -101.8; ff ndiv=32: -92.8 |
| phase_error | tt ndiv=28: 2.899; tt ndiv=32: 2.997; ss ndiv=28: 3.156; ss ndiv=32: 2.906; ff ndiv=28: 4.27; ff ndiv=32: 3.967 | tt ndiv=28: 4.385; tt ndiv=32: 4.456; ss ndiv=28: 4.295; ss ndiv=32: 4.073; ff ndiv=28: 2.647; ff ndiv=32: 2.355 |
| phase_error_mismatch | tt: 64.47; ss: 64.69; ff: 80.44 | tt: 12.44; ss: 19.05; ff: 10.17 |
| lock_tt | tt ndiv=28: 1; tt ndiv=32: 1 | tt ndiv=28: 1; tt ndiv=32: 1 |
| lock | tt ndiv=28: 1; tt ndiv=32: 1; ss ndiv=28: 1; ss ndiv=32: 1; ff ndiv=28: 1; ff ndiv=32: 1 | tt ndiv=28: 1; tt ndiv=32: 1; ss ndiv=28: 1; ss ndiv=32: 1; ff ndiv=28: 1; ff ndiv=32: 1 |
| power | tt ndiv=32: 1.424 | tt ndiv=32: 1.425 |
| duty_low | tt ndiv=28: 49.24; tt ndiv=32: 48.98; ss ndiv=28: 48.73; ss ndiv=32: 48.72; ff ndiv=28: 48.78; ff ndiv=32: 48.92 | tt ndiv=28: 49.24; tt ndiv=32: 48.98; ss ndiv=28: 48.73; ss ndiv=32: 48.72; ff ndiv=28: 48.78; ff ndiv=32: 48.92 |
| duty_high | tt ndiv=28: 50.88; tt ndiv=32: 50.79; ss ndiv=28: 50.71; ss ndiv=32: 50.76; ff ndiv=28: 50.43; ff ndiv=32: 50.61 | tt ndiv=28: 50.88; tt ndiv=32: 50.79; ss ndiv=28: 50.71; ss ndiv=32: 50.76; ff ndiv=28: 50.43; ff ndiv=32: 50.61 |
| jtf_bandwidth | tt: 20.53; ss: 15.7; ff: 15.48 | tt: 20.53; ss: 15.7; ff: 15.48 |
| jtf_peaking | tt: 0.019; ss: 0.039; ff: 0 | tt: 0.019; ss: 0.039; ff: 0 |
| jitter | ff: no value; ss: no value; tt: no value | tt: 2.63; ss: 2.881; ff: 2.582 |
| relock | tt: 0.776; ss: 0.66; ff: 0.848 | tt: 0.776; ss: 0.66; ff: 0.848 |
| coldstart | tt: 4.372; ss: 3.496; ff: 3.896 | tt: 4.372; ss: 3.496; ff: 3.896 |
| model_settle | tt ndiv=28: 9.09; tt ndiv=32: 9.09; ss ndiv=28: 8.33; ss ndiv=32: 0; ff ndiv=28: 0; ff ndiv=32: 8.33 | tt ndiv=28: 0; tt ndiv=32: 0; ss ndiv=28: 0; ss ndiv=32: 0; ff ndiv=28: 0; ff ndiv=32: 0 |
| model_overshoot | tt ndiv=28: 4.87; tt ndiv=32: 6.95; ss ndiv=28: 20.47; ss ndiv=32: 14.11; ff ndiv=28: 177.9; ff ndiv=32: 487.4 | tt ndiv=28: 34.08; tt ndiv=32: 9.18; ss ndiv=28: 31.23; ss ndiv=32: 24.78; ff ndiv=28: 94.81; ff ndiv=32: 99.42 |
| model_fine | tt ndiv=28: 0.031; tt ndiv=32: 0.062; ss ndiv=28: 0.062; ss ndiv=32: 0.031; ff ndiv=28: 0; ff ndiv=32: 0.281 | tt ndiv=28: 0.031; tt ndiv=32: 0.062; ss ndiv=28: 0.062; ss ndiv=32: 0.031; ff ndiv=28: 0; ff ndiv=32: 0.281 |
| fom | ff ndiv=28: no value; ff ndiv=32: no value; ss ndiv=28: no value; ss ndiv=32: no value; tt ndiv=28: no value; tt ndiv=32: no value | tt ndiv=32: -230.1 |
| spur_2fref_stretch | tt ndiv=28: -74.63; tt ndiv=32: -81.76; ss ndiv=28: -71.4; ss ndiv=32: -74.38; ff ndiv=28: -79.3; ff ndiv=32: -75.61 | tt ndiv=28: -74.63; tt ndiv=32: -81.76; ss ndiv=28: -71.4; ss ndiv=32: -74.38; ff ndiv=28: -79.3; ff ndiv=32: -75.61 |
| coarse_step | tt: 6.392; ss: 6.607; ff: 6.421 | tt: 6.392; ss: 6.607; ff: 6.421 |
| coarse_coverage | tt: 2.644; ss: 2.679; ff: 2.626 | tt: 2.644; ss: 2.679; ff: 2.626 |
| fine_span | tt: 20.8; ss: 22; ff: 18.32 | tt: 20.8; ss: 22; ff: 18.32 |
| fine_rule | tt: 5.02; ss: 5.785; ff: 2.481 | tt: 5.02; ss: 5.785; ff: 2.481 |
| fine_monotonic | tt: 1.035; ss: 0.793; ff: 1.287 | tt: 1.035; ss: 0.793; ff: 1.287 |
| ring_kvco | tt temp=0: 1.124; tt temp=100: 0.9422; ss temp=0: 1.073; ss temp=100: 0.8719; ff temp=0: 1.109; ff temp=100: 0.9438 | tt temp=0: 1.124; tt temp=100: 0.9422; ss temp=0: 1.073; ss temp=100: 0.8719; ff temp=0: 1.109; ff temp=100: 0.9438 |
| ring_power | tt: 0.4585; ss: 0.3319; ff: 0.6514 | tt: 0.4585; ss: 0.3319; ff: 0.6514 |
| drift_hold_7g0 | tt temp=0: 0.6581; tt temp=100: 0.6088; ss temp=0: 0.6595; ss temp=100: 0.623; ff temp=0: 0.7147; ff temp=100: 0.6615 | tt temp=0: 0.6581; tt temp=100: 0.6088; ss temp=0: 0.6595; ss temp=100: 0.623; ff temp=0: 0.7147; ff temp=100: 0.6615 |
| drift_hold_8g0 | tt temp=0: 0.6634; tt temp=100: 0.5979; ss temp=0: 0.4947; ss temp=100: 0.4728; ff temp=0: 0.7123; ff temp=100: 0.6413 | tt temp=0: 0.6634; tt temp=100: 0.5979; ss temp=0: 0.4947; ss temp=100: 0.4728; ff temp=0: 0.7123; ff temp=100: 0.6413 |
| ref_iq_error | tt: 0.7718; ss: 0.1364; ff: -0.8834 | tt: 0.8708; ss: 2.324; ff: -2.572 |
| ref_skew_i | tt: 0.3544; ss: 0.5213; ff: 0.2847 | tt: 0.3514; ss: 0.3677; ff: 0.2793 |
| ref_skew_q | tt: 0.2384; ss: 0.1548; ff: 0.1508 | tt: 0.1017; ss: 0.06124; ff: 0.0402 |
| ref_duty_i | tt: 49.94; ss: 49.97; ff: 50.09 | tt: 49.94; ss: 49.97; ff: 50.09 |
| ref_duty_q | tt: 49.94; ss: 50.08; ff: 50 | tt: 49.94; ss: 50.08; ff: 50 |
| vmid_ripple | tt: 0.00825; ss: 0.01291; ff: 0.006438 | tt: 0.00825; ss: 0.01291; ff: 0.006438 |
| det_ripple_2f | tt: -48.11; ss: -44.92; ff: -49 | tt: -48.11; ss: -44.92; ff: -49 |
| det_cm_spread | tt: 18.05; ss: 18.73; ff: 17.77 | tt: 18.09; ss: 18.78; ff: 17.79 |
| det_kpdg | tt: 0.4145; ss: 0.4464; ff: 0.3891 | tt: 0.4145; ss: 0.4464; ff: 0.3891 |
| det_g_ratio | tt: 0.8743; ss: 0.8734; ff: 0.8744 | tt: 0.8743; ss: 0.8734; ff: 0.8744 |
| lf_pole | tt: 36.5; ss: 25.72; ff: 56.9 | tt: 36.5; ss: 25.72; ff: 56.9 |
| ota_offset | tt: 38.78; ss: 35.22; ff: 42.87 | tt: 38.78; ss: 35.22; ff: 42.87 |
| cmp_share | tt: 2.554; ss: 3.754; ff: 2.056 | tt: 2.562; ss: 3.761; ff: 2.059 |
| ref_width_sigma | — | tt: 47.8; ss: 46.08; ff: 59.73 |
| det_shift_refi | tt: 0.1658; ss: 0.1657; ff: 0.1705 | tt: 0.1658; ss: 0.1657; ff: 0.1705 |
| det_shift_refib | tt: 0.1657; ss: 0.1657; ff: 0.1704 | tt: 0.1657; ss: 0.1657; ff: 0.1704 |
| det_shift_refq | tt: 0.202; ss: 0.2244; ff: 0.1868 | tt: 0.202; ss: 0.2244; ff: 0.1868 |
| det_shift_refqb | tt: 0.202; ss: 0.2245; ff: 0.1868 | tt: 0.202; ss: 0.2245; ff: 0.1868 |
| det_shift_divi | tt: -0.1536; ss: -0.1659; ff: -0.1531 | tt: -0.1536; ss: -0.1659; ff: -0.1531 |
| det_shift_divib | tt: -0.1536; ss: -0.1659; ff: -0.1531 | tt: -0.1536; ss: -0.1659; ff: -0.1531 |
| det_shift_divq | tt: -0.1769; ss: -0.1944; ff: -0.1561 | tt: -0.1769; ss: -0.1944; ff: -0.1561 |
| det_shift_divqb | tt: -0.1768; ss: -0.1944; ff: -0.1561 | tt: -0.1768; ss: -0.1944; ff: -0.1561 |
| cmp_threshold | tt temp=0: 0.003398; tt temp=100: 0.0007612; ss temp=0: 0.008638; ss temp=100: 0.00299; ff temp=0: -0.001218; ff temp=100: -0.001924 | tt temp=0: 0.003398; tt temp=100: 0.0007612; ss temp=0: 0.008638; ss temp=100: 0.00299; ff temp=0: -0.001218; ff temp=100: -0.001924 |
| cmp_threshold_cm_low | tt: 0.002597; ss: 0.002812; ff: -0.02221 | tt: 0.002597; ss: 0.002812; ff: -0.02221 |
| cmp_threshold_cm_high | tt: 0.002751; ss: 0.003025; ff: -0.001218 | tt: 0.002751; ss: 0.003025; ff: -0.001218 |
| cmp_kpd_loss | tt: 3.214; ss: 3.72; ff: 2.371 | tt: 3.214; ss: 3.72; ff: 2.371 |
| cmp_pole | tt: 12.59; ss: 8.755; ff: 19.61 | tt: 12.59; ss: 8.755; ff: 19.61 |
| div2_duty | tt: 49.98; ss: 50.21; ff: 49.84 | tt: 49.98; ss: 50.21; ff: 49.84 |
| div78_duty_n28 | tt: 49.95; ss: 50.01; ff: 49.94 | tt: 49.95; ss: 50.01; ff: 49.94 |
| div78_duty_n32 | tt: 49.97; ss: 50; ff: 49.95 | tt: 49.97; ss: 50; ff: 49.95 |
| div_iq_n28 | tt: -0.398; ss: -1.666; ff: 0.1184 | tt: 0.07537; ss: -1.109; ff: 0.5369 |
| div_iq_n32 | tt: -0.4041; ss: -1.086; ff: -0.07983 | tt: 0.06451; ss: -0.5296; ff: 0.3298 |
| div_compl_skew | tt: 1.009; ss: 1.197; ff: 0.8188 | tt: 0.3587; ss: 0.5695; ff: 0.2778 |
| div2_fmax | tt: 34; ss: 28; ff: 46 | tt: 34; ss: 28; ff: 46 |
| div78_fmax | tt: 30; ss: 22; ff: 35 | tt: 30; ss: 22; ff: 35 |
| div_restart | tt: 1; ss: 1; ff: 1 | tt: 1; ss: 1; ff: 1 |
| clk_out_edge | tt ndiv=28: 10.69; tt ndiv=32: 10.72; ss ndiv=28: 17.09; ss ndiv=32: 17.05; ff ndiv=28: 7.943; ff ndiv=32: 7.813 | tt ndiv=28: 10.69; tt ndiv=32: 10.72; ss ndiv=28: 17.09; ss ndiv=32: 17.05; ff ndiv=28: 7.943; ff ndiv=32: 7.813 |

<!-- /BEFORE-AFTER -->

## Sign-off

The project needs the sign-off command `signoff` (on this machine's PATH; `signoff help`). It is
the project's sign-off: `make test` runs `signoff run signoff/quadlock.toml`, which simulates every
bench at every corner of the locked limits file, compares the project's copy of that file with
the locked one, and plants the faults under `tests/faults/`. Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. Until then the verdict is to be SIGNOFF OPEN: every failing item is
in `signoff/pending` with its value and reason. The run named under Results printed SIGNOFF OPEN:
its spec check failed on the six rows pending there (coarse_step and ota_offset, which carry
`out_of_reach` with their three recorded attempts, cmp_share, ref_iq_error, ref_width_sigma and
model_overshoot), and the planted faults passed, 7 of 7, the flow's route_one_pass among them
(flow_drc read 689 violations). `signoff run signoff/quadlock.toml --release` has not been run:
rows are open that have no three recorded attempts.

## Requirements

ngspice 45 with OSDI and XSPICE d_cosim, the ASAP7 models under `$PDK_ROOT/asap7`, Icarus Verilog
13, Verilator 5, GNU make, Python 3.11 with numpy, matplotlib and pytest (`requirements.txt`),
OpenROAD Flow Scripts at `$FLOW_HOME` with Yosys (its built-in slang front end), OpenROAD and
KLayout, and `signoff`. `.ci/run` installs what a package can give and runs `make test`; it stops
naming the flow's tools where they are missing, since no package gives them.

## Repository

`spice/` cells (one leaf a file) and the parents `vco.sp`, `pll_analog.sp`; `spice/behav/`
behavioural stand-ins with the same names and ports; `rtl/` the logic and its benches `rtl/tb/`;
`model/` the real-number blocks around the logic; `benches/` plain ngspice decks and the
co-simulation wrapper; `flow/` the logic's ORFS configuration, SDC and timing script;
`scripts/quadlock.py` the command benches (`scripts/qlk/`), `scripts/budget.py` the jitter
estimate, `scripts/cputime.py` the CPU table; `signoff/` the sign-off configuration, the locked
limits' copy and the pending list; `tests/` the measurements' known-answer tests (`tests/cases/`
inputs the project writes) and `tests/faults/` the planted faults; `doc/` design notes, review
table and plots.
