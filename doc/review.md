# meiri-quadlock: review table

Each finding of *meiri-quadlock: design review of the plan* (the project's `design-review.md`) and
each case of the second review of the plan (issue 4), with the bench, test or run that guards it
and its state. "Guarded" means the named bench runs in `make test` (`signoff run
signoff/quadlock.toml`) and prints the figure named; the figure's value at each corner is in the
run's `spec/table.md`, and a figure that misses its row is in `signoff/pending` with its value.

## Findings DR-1 to DR-12

| finding | guard (bench: figures, rows) | state |
|---|---|---|
| DR-1 VMID carried the reference's termination current | `ref_ppf` terminates the pin in 50 ohm to vss; `refpath`: `vmid_ripple_mv` at 0 dBm, row `vmid_ripple` (≤ 0.1 mV), every corner | guarded |
| DR-2 a single-ended RC network cannot make four phases | CR high-pass for I, RC low-pass for Q, out/outb from each `ref_buf`; `refpath`: the four crossings, rows `ref_iq_error`, `ref_skew_i`, `ref_skew_q`, `ref_duty_i`, `ref_duty_q`, every corner | guarded |
| DR-3 comparator errors missing from the phase-error budget | comparator clocked from `ppl` (45 deg off the detector's edges), auto-zeroed preamp, input RC ≤ 50 MHz; `comparator`: rows `cmp_offset` (systematic), `cmp_kickback`. The offset's sigma (mismatch bench) and the four clock positions in the loop are not built | partly guarded; open: `mismatch`, `dr3_clock_position` in `signoff/pending` |
| DR-4 a dead-zone integral path could not close 25 ps | two gears, no dead zone, ΣΔ fine LSB in `rtl/qlk_integ.sv`; `rtl`: gears, reversal hold, ΣΔ mean, fine peak-to-peak after lock, clamps (row `logic_bench`); `loop` runs the real logic on transistors. The model at ss and ff is not built | partly guarded; open: `model` |
| DR-5 the loop-gain spread could not hold 12 to 25 MHz | `detector`: rows `det_kpdg`, `det_g_ratio`, `lf_pole`; `ring`: row `ring_kvco`. The model's K, bandwidth and peaking per corner are not built | partly guarded; open: `model`; Kvco spreads ×2.6 over corners, 0.52 to 1.36 GHz/V on the bias_cgm-fed ring (row `ring_kvco`, unmet at ss and ff) |
| DR-6 bank percentages and the search's count error | thermometer coarse bank sized for equal ratio; `ring`: rows `coarse_step`, `coarse_coverage`, `fine_span`, `fine_monotonic`, `range_*` on the band the emulated search and re-centring end on. Model cold starts across a band are not built | partly guarded; open: `model` |
| DR-7 edge allowances exceeded the systematic line | `detector`: rows `det_shift_*` for each of the eight edges (≤ 0.5 ps/ps); `divider`: rows `div78_duty_n28`, `div78_duty_n32`, `div2_duty`, `div_iq_n28`, `div_iq_n32`, `div_compl_skew` | guarded |
| DR-8 the ring bench measured an unloaded ring | `ring` runs the vco with out_buf, the 20 fF sampler and div2_tspc attached, on bias_cgm's own vbn at each corner and temperature (an ideal 10 uA left the ff loop 30 LSB and 117 mV off the bench's codes: doc/design-notes.md, ring failure 10). The loop deck with the OTA off against the ring bench's count is not built | partly guarded; open: `dr8_loop_count` |
| DR-9 a clamped fine code had no way back | the sequencer's clamp and channel-write handling (`qlk_seq`) is not built | open: `qlk_seq` |
| DR-10 the ring's jitter line | `ring`: row `ring_power` (≤ 2 mW); `budget.py` by source is not built | open: `budget` |
| DR-11 a missing reference froze the lock detector | the lock detector and its watchdog (`qlk_lock`) are not built | open: `qlk_lock` |
| DR-12 the search could drive the dividers past their speed | `divider`: rows `div2_fmax` (≥ 16 GHz, the fastest band at ff), `div78_fmax` (≥ 8 GHz), every corner | guarded |

## Cases of the second review (issue 4)

The cases were read against the plan of record and the parts built so far; each line says what
was run.

1. **A channel written during standby leaves the PLL unable to lock after wake.** The case holds
   for the plan: `qlk_seq` as planned (architecture section 6) either searches with the ring gated
   or wakes onto the other channel's codes. Rule for the sequencer when it is built: a
   `search_needed` flag, set by reset and by a channel write and cleared only when a band search
   completes; at wake, a set flag runs the band search before acquisition; a channel write in
   standby only stores the channel and sets the flag. The logic bench is to test both sequences
   (channel write in standby, standby entered before a search completes). State: not built yet;
   on the pending list (`qlk_seq`).
2. **One bandwidth figure covers two channels.** The case holds for the plan: the locked row
   `jtf_bandwidth` has no ndiv condition, and a bench printing one channel can hide the other.
   Rule for the model bench when it is built: measure both channels and print as `jtf_bw_mhz` the
   bandwidth farther from 18.5 MHz (the window's centre), so either channel outside 12 to 25 MHz
   fails the row; `jtf_peaking_db` is the larger of the two. State: not built yet; on the pending
   list (`model`).
3. **Warming up while locked drives the fine code into its clamp.** The case holds for the
   plan's budget (0.06 %/°C) against a fine LSB of 0.07 to 0.19 % on the 8 GHz band. The ring
   bench now prints `fine_pos_hold_7g0` and `fine_pos_hold_8g0`: with the band chosen at the
   run's temperature end, the fine position the target needs at the other end (0 <-> 100 °C).
   The project's rows `drift_hold_7g0` and `drift_hold_8g0` hold it inside the clamp margin
   16..240 of 255 at every corner. With the ring on an ideal 10 uA bias the ring bench measured
   0.04 to 0.05 %/°C at fixed codes and drift_hold_7g0 reached 0.98 at ff, 100 C (unmet). The
   cause was in the measurement: in the PLL the ring's current comes from bias_cgm, whose
   constant-gm current rises with temperature and offsets part of the ring's slowing. Since
   commit 9fb6fae the ring bench holds vbn at bias_cgm's own level (DR-8 above); the dev runs of
   the ring bench at tt 25 C, ss 100 C and ff 0 C give -0.007 to -0.025 %/°C, and in the
   sign-off run named in README.md both rows are met at every corner and both ends:
   drift_hold_7g0 0.486 to 0.783, drift_hold_8g0 0.328 to 0.701. State: fixed (the measurement);
   guarded by the two rows.
