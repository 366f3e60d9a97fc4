# meiri-quadlock: review table

Each finding of *meiri-quadlock: design review of the plan* (the project's `design-review.md`) and
each case of the second review of the plan (issue 4), with the bench, test or run that guards it
and its state. "Guarded" means the named bench runs in `make test` (`signoff run
signoff/quadlock.toml`) and prints the figure named; the figure's value at each corner is in the
run's `spec/table.md`, and a figure that misses its row is in `signoff/pending` with its value.

## Findings DR-1 to DR-12

| finding | guard (bench: figures) | state |
|---|---|---|
| DR-1 VMID carried the reference's termination current | `refpath`: `vmid_ripple_mv` at 0 dBm, row `vmid_ripple` (≤ 0.1 mV), every corner; 50 ohm to vss inside `ref_ppf` | guarded |
| DR-2 a single-ended RC network cannot make four phases | `refpath`: the four crossings, `iq_error_ps`, `skew_i_ps`, `skew_q_ps`, every corner; RC-CR in `ref_ppf`, out/outb from each `ref_buf` | guarded |
| DR-3 comparator errors missing from the phase-error budget | `comparator`: `cmp_offset_mv`, `cmp_kickback_mv`; comparator clocked from `ppl`, 45 deg off the detector's edges. The mismatch bench and the four-position clock test are not built | partly guarded; open (mismatch bench, clock-position test) |
| DR-4 a dead-zone integral path could not close 25 ps | `rtl`: both gears, the reversal hold, the ΣΔ mean, fine peak-to-peak after lock, clamps (`failures`); `loop` at tt runs the real logic. The model at ss and ff is not built | partly guarded; open (model at ss/ff) |
| DR-5 the loop-gain spread could not hold 12 to 25 MHz | `detector`: `kpdg_v_per_rad`, `g_ratio_n28`, `lf_pole_mhz`; OTA tail from `vbias` of the same bias as the ring's footer. The model's K, bandwidth and peaking per corner are not built | open (model) |
| DR-6 bank percentages and the search's count error | `ring`: `coarse_step_max_pct`, `coarse_coverage`, `fine_span_pct`, `fine_pos_*` on the band the emulated search and re-centring end on. Model cold starts across a band are not built | partly guarded; open (model) |
| DR-7 edge allowances exceeded the systematic line | `detector`: `shift_<edge>_ps_per_ps` for each of the eight edges; `divider`: `div78_duty_*`, `iq_error_n28_ps`, `iq_error_n32_ps` | guarded at every corner the benches run |
| DR-8 the ring bench measured an unloaded ring | `ring` runs the vco with out_buf, its 20 fF and div2_tspc attached; the loop deck with the OTA off is not built as a separate check | partly guarded; open (loop-vs-ring count check) |
| DR-9 a clamped fine code had no way back | the sequencer's clamp and channel-write handling (`qlk_seq`) is not built | open (not built) |
| DR-10 the ring's jitter line | `budget.py` by source is not built | open (not built) |
| DR-11 a missing reference froze the lock detector | the lock detector and its watchdog (`qlk_lock`) are not built | open (not built) |
| DR-12 the search could drive the dividers past their speed | `divider`: `div2_fmax_ghz`, `div78_fmax_ghz`, every corner, against the fastest band of the `ring` bench | guarded |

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
3. **Warming up while locked drives the fine code into its clamp.** The ring bench now prints
   `fine_pos_hold_7g0` and `fine_pos_hold_8g0`: with the band chosen at the run's temperature end,
   the fine position the target needs at the other end (0 <-> 100 °C). The project's rows
   `drift_hold_7g0` and `drift_hold_8g0` hold it inside the re-centring window's clamp margin
   (16..240 of 255). State: see the rows' values in the run's table and `signoff/pending`.
