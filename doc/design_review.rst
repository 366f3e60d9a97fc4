Design review
=============

The plan of record (*meiri-quadlock: architecture and budgets*) was read against the
specification before any circuit existed, and read again after the first transistor loop, after
the integral path was revised, after the first transistor cells, and after the comparator moved onto
the detector. Each reading worked concrete
cases through the design and kept only the faults it could show. The findings DR-1 to DR-53 are
listed below with the case that fails, the fix taken into the architecture (or the reason there
is none), the bench row or test that covers the fix, and its state.

The states of DR-1 to DR-47 were last read after the work on corners, mismatch and doubled wire
loads, and those of DR-35, DR-41 and DR-48 to DR-53 after the static phase error moved to the
pulses' centres (*meiri-quadlock: design notes*, items 95 to 98 and after). Their
figures come from working runs (a bench at one corner, or ``signoff sim`` of one bench from a
clone), not from a sign-off run; *meiri-quadlock: design notes*, section "Corners, mismatch and
wire loads", records them with their runs.

Bench and row names are those of ``signoff/quadlock.toml`` and ``signoff/quadlock.limits.toml``.
A row is judged at every corner unless its entry says otherwise, and a row that misses its limit
is listed with its value in ``signoff/pending``. Tests named ``test_*`` are the known-answer
tests in ``tests/``, run by ``make unit``.

The states are:

guarded
   the named row or test runs in ``make test`` and would fail if the case came back.

partly guarded
   part of the fix has its row or test, and the rest is named as open.

open
   no part of the fix is in the design yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 30 10

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR-1 VMID carried the reference's termination current
     - 0 dBm into 50 ohm returned to VMID puts 6.3 mA at 250 MHz into the bias divider.
     - serious
     - The pin is terminated in 50 ohm to vss inside ``ref_ppf``, ``ref_buf`` inputs are
       AC-coupled and self-biased, and VMID is DC only and decoupled.
     - ``refpath`` row ``vmid_ripple`` at 0 dBm, with VMID on its real loads (``qspd``'s load
       resistors; ``loop_filter`` and ``cmp_sa`` now take VREF_LF): 0.0025 / 0.0059 / 0.0072 mV at
       tt / ss / ff (working runs of this round); ``test_refpath_bench_loads_vmid_as_the_loop_does``
       passes.
     - guarded
   * - DR-2 A single-ended RC network cannot make four phases
     - One-sided polyphase drive gives 0.71, 1, 0.71 and 0 and no REF_Ib or REF_Qb.
     - serious
     - RC-CR network for I and Q, each ``ref_buf`` makes out and outb.
     - ``refpath`` rows ``ref_iq_error``, ``ref_skew_i``, ``ref_skew_q``, ``ref_duty_i``,
       ``ref_duty_q``; ``test_refpath.py``. With the real loads and the mended ``ref_buf`` (slew
       capacitor on the first stage, doubled second stage, Rq 0.8 % up) ``ref_iq_error`` reads +0.79
       / +0.14 / −0.85 ps at tt / ss / ff (working runs of this round). Listed, outside CI's
       corners: −2.71 ps at ss, 0 °C, 0.665 V and −2.68 ps at ss, 100 °C, 0.665 V with R and C ×
       0.8; ``ref_duty_i`` 49.81 % at ss, 0 °C and 50.20 % at ff, 100 °C (by hand).
     - guarded
   * - DR-3 Comparator errors missing from the phase-error budget
     - At 2.65 ps per mV a 5 mV sigma offset is 40 ps at 3 sigma.
     - serious
     - Kpd*G raised to about 0.4 V/rad, auto-zeroed preamp, input RC at most 50 MHz, comparator
       clocked T/8 off the sampling grid, a 6 ps budget line.
     - ``comparator`` rows ``cmp_offset`` and ``cmp_kickback``; ``test_comparator.py``; the
       ``mismatch`` bench's comparator share of ``phase_error_mismatch``, 3.7 ps at tt and 2.6 ps at
       ff (working runs of this round). Not built yet: the loop run with the comparator clock at
       four quarter-cycle positions.
     - partly guarded
   * - DR-4 A dead-zone integral path could not close 25 ps
     - A ±1.5 LSB dead zone leaves up to ±20 ps, and at ss the steps overshoot the window.
     - serious
     - No dead zone. The two gears first chosen gave way to the step levels of DR-16.
     - ``rtl`` row ``logic_bench``: ``tb_model_tt``, ``tb_model_ss`` and ``tb_model_ff`` hold the
       loop around the model at each corner's K and LSB for 2000 cycles after lock and check the
       fine code within 1 LSB peak to peak over 1250 cycles (5 us); ``tb_qlk_integ`` checks the
       ladder and the ΣΔ mean.
     - guarded
   * - DR-5 The loop-gain spread could not hold 12 to 25 MHz and 1.5 dB
     - Kvco ±40 %, G ±20 % and N stack to ×0.48 to ×1.92 of the nominal loop gain.
     - serious
     - OTA gain switched by N/32, G tracking the ring's gm/I through shared bias, loop gain
       within −20 %/+25 %, pole near 3 K.
     - ``detector`` rows ``det_kpdg``, ``det_g_ratio``, ``lf_pole``; ``ring`` row ``ring_kvco`` at 0
       and 100 °C; ``test_detector.py``; ``model`` rows ``jtf_bandwidth`` and ``jtf_peaking`` at
       every corner (``test_model.py``). ``ring_kvco`` reads 0.864 to 1.135 GHz/V and ``det_kpdg``
       0.389 to 0.420 V/rad over the corners (working runs of this round); ``jtf_bandwidth`` has not
       been rerun on the new ring. Not built: the runs with band 0 forced at ss and band 15 at ff.
     - partly guarded
   * - DR-6 Bank percentages and the search's count error
     - A binary coarse bank covers 2.4 steps, and a 1 % count error against 0.27 % of slack
       lands at fine position 0.21 or 0.79.
     - serious
     - Thermometer coarse bank sized for equal ratio, fine span sized at the highest-capacitance
       band, re-centring from the settled fine code.
     - ``ring`` rows ``coarse_step``, ``coarse_coverage``, ``fine_span``, ``fine_rule``,
       ``fine_monotonic``, ``range_7g0``, ``range_8g0``; ``test_ring.py``; ``tb_quadlock_ctrl`` cold
       starts at five ring offsets across a band on the stand-in plant. ``coarse_step`` is unmet at
       ss (DR-33). Not built: model cold starts in 0.1 % steps across a band.
     - partly guarded
   * - DR-7 Edge allowances exceeded the systematic line
     - A 51 % divide-by-7/8 duty skews I/Q by 20 ps and moves the balance by about 10 ps.
     - serious
     - Each edge term budgeted at half its skew (6 ps of edges in all).
     - ``detector`` rows ``det_shift_refi`` to ``det_shift_divqb``; ``divider`` rows
       ``div2_duty``, ``div78_duty_n28``, ``div78_duty_n32``, ``div_iq_n28``, ``div_iq_n32``,
       ``div_compl_skew``; fault ``div7_retime_removed``; ``test_detector.py``,
       ``test_divider.py``.
     - guarded
   * - DR-8 The ring bench measured an unloaded ring
     - A 0.2 % load shift breaks ``model_fine`` and the 0.27 % range margin.
     - serious
     - The ring bench runs the vco with ``out_buf``, the 20 fF sampler and ``div2_tspc``
       attached, on ``bias_cgm``'s own vbn at each corner and temperature.
     - ``ring`` bench; ``test_ring.py``. The bench counts after 60 cycles, once ``out_buf``'s duty
       loop has settled (it moves the ring by 0.4 to 0.5 % until about cycle 50). Not built yet: the
       loop deck with the OTA off and VCTRL parked, counting within 0.5 LSB of the ring bench; a
       parked deck at ss, 100 °C read the loop's ring 12.5 MHz (0.18 %, about 1.2 LSB) fast of the
       ring bench before that change.
     - partly guarded
   * - DR-9 A clamped fine code had no way back
     - At ff two 25 °C sleeps walk the fine code 72 LSB into its clamp.
     - serious
     - A clamp steps coarse one band toward it and re-acquires, and a channel write runs the
       band search.
     - ``rtl`` row ``logic_bench``: ``tb_model_ff`` drives the fine code into either clamp and
       writes the channel 32 → 28 → 32 while locked, each time locking again;
       ``tb_qlk_sequences`` checks the coarse step after a clamp. Not built: four successive
       ±25 °C sleeps.
     - partly guarded
   * - DR-10 The ring's jitter line needed an unusual oscillator
     - 0.6 ps from a ring at 0.8 mW needs a figure of merit near 162 dB.
     - serious
     - Ring budget 2 mW at a figure of merit of at least 155 dB, total power budget 5 mW.
     - ``ring`` row ``ring_power``; ``model`` row ``jitter`` from ``scripts/budget.py`` by source
       (``test_budget.py``). The ring's own devices reach 163 dB at 1 MHz (tt); with its bias line
       the ring reached 147 dB until ring_core's footer gate got its RC filter.
     - guarded
   * - DR-11 A missing reference froze the lock detector with LOCK set
     - The reference stops and LOCK stays high while the ring free-runs.
     - serious
     - A reference watchdog clocked from the divider drops LOCK and raises loss of lock.
     - ``rtl`` row ``logic_bench``: ``tb_qlk_sequences`` stops the reference while locked, in
       standby and right after wake; ``tb_model_tt`` while locked, codes kept.
     - guarded
   * - DR-12 The search could drive the dividers past their speed
     - At ff the fastest bands run near 16 GHz and the divide-by-7/8 near 8 GHz.
     - serious
     - Search from the slow end, with the divider chain counting at every band it visits.
     - ``divider`` rows ``div2_fmax`` and ``div78_fmax``; ``test_divider.py``; ``tb_quadlock_ctrl``
       (the search starts at coarse 15, the slowest band).
     - guarded
   * - DR-13 A channel written in standby left the PLL unable to lock after wake
     - Locked at 8.0 GHz, standby, N = 28 written, wake: a search with the ring gated counts zero.
     - serious
     - A ``search_needed`` flag set by reset and by a channel write, cleared only by a completed
       search.
     - ``rtl`` row ``logic_bench``: ``tb_qlk_sequences`` and ``tb_model_tt``, both sequences
       (channel written in standby, standby entered mid-search).
     - guarded
   * - DR-14 One bandwidth figure covered two channels
     - K is 12.5 % lower at N = 28, so a bench printing one channel hides the other.
     - serious
     - The model prints the bandwidth farther from 18.5 MHz and the larger peaking of the two
       channels.
     - ``model`` rows ``jtf_bandwidth`` and ``jtf_peaking``; ``test_model.py`` picks the worse
       channel in both orders.
     - guarded
   * - DR-15 Warming up while locked could drive the fine code into its clamp
     - 0.06 %/°C over 0 to 100 °C is 96 LSB, so code 190 clamps near 68 °C.
     - serious
     - Drift over the range held inside the clamp margin on the band chosen at either end.
     - ``ring`` rows ``drift_hold_7g0`` and ``drift_hold_8g0`` at 0 and 100 °C;
       ``test_ring.py``.
     - guarded
   * - DR-16 The integral path's two gears formed a limit cycle
     - tt, N = 32 wandered −25 to +26 ps, and ss rang at ±500 ps with VCTRL at its top.
     - serious
     - Step levels halving at each reversal from 1 LSB to 1/256 LSB, up one level after 64
       same-sign decisions.
     - ``loop`` rows ``lock_tt``, ``lock`` and ``phase_error``; ``rtl`` row ``logic_bench``
       (no step-level increase within 2000 cycles after lock at tt, ss and ff); fault
       ``acc_sign_inverted``.
     - guarded
   * - DR-17 The comparator's reference was not the loop filter's zero-current point
     - The gap between VMID and the filter's rest voltage is 2.5 to 8.0 mV, 4 to 16 ps.
     - serious
     - Compare VCTRL with VREF_LF, a decoupled replica of the filter's divider.
     - ``loop_filter`` makes VREF_LF from a decoupled replica of its divider (56 kohm to each rail,
       2 pF); the park switch and ``cmp_sa`` use it. ``comparator`` row ``cmp_vref_gap`` at 0 and
       100 °C, measured with the comparator clocked: +0.107 to +0.237 mV at the six corner ends
       (working runs of this round), 0.107 to 0.185 mV at the crossings.
     - guarded
   * - DR-18 The ring's Kvco followed the threshold
     - Kvco 0.52 / 1.08 / 1.36 GHz/V at ss / tt / ff puts the ss bandwidth near 6 MHz.
     - serious
     - A tuning whose gain tracks the bias, with the current-defining device in saturation.
     - The footer works in saturation and carries vdd/2 over Rf plus VCTRL over Rt, each held by an
       OTA. ``ring`` row ``ring_kvco`` at 0 and 100 °C: 1.135 / 0.946 (tt), 1.061 / 0.864 (ss),
       1.092 / 0.938 GHz/V (ff) at 0 / 100 °C (working runs of this round). Listed, outside CI's
       corners: 0.474 GHz/V at ss, 100 °C, 0.665 V with R and C × 0.8, where vsn falls to 73.8 mV.
     - guarded
   * - DR-19 The loop bench called a ringing loop locked
     - tt, N = 28 printed 2.79 ps of static error while swinging −28 to +85 ps.
     - serious
     - Locked only when the last 32 cycles' phase errors lie within a 25 ps band with no
       step-level change.
     - ``loop`` rows ``lock_tt`` and ``lock``; ``test_loop_measure.py`` runs the lock test on a
       ringing record, a settled one and one whose level changes in the window. Since the loop
       bench became the specification's two runs, the test judges the settling run (ring and
       dividers as phase-domain cells fitted at the corner, every other block on transistors),
       and ``locked`` also needs the ten-cycle transistor run's count and correction sign
       (``test_loop_runs.py``).
     - guarded
   * - DR-20 The VMID ripple row could not fail
     - The reference-path bench left VMID unloaded and printed 0 mV at every corner.
     - serious
     - Measure VMID with its real loads (``qspd``, ``loop_filter``, ``cmp_sa``) or in the loop's
       window.
     - ``refpath`` row ``vmid_ripple`` with VMID's real loads: 0.0025 / 0.0059 / 0.0072 mV (working
       runs of this round); ``test_refpath_bench_loads_vmid_as_the_loop_does`` passes. The figure is
       printed in the row's unit so that signoff's unit guard takes microvolts.
     - guarded
   * - DR-21 The output buffer's duty and edge had no rows
     - The edge is 22.3 ps at ss, 100 °C against 20 ps, and no row judged it.
     - serious
     - The specification's duty rows over the mismatch run, and an edge row.
     - ``buffer`` bench (loaded ring, ``out_buf``, 20 fF sampler, 30 seeds at each N): rows
       ``duty_low``, ``duty_high`` and ``clk_out_edge`` (≤ 20 ps) at N = 28 and 32. Edge 7.6 to
       17.2 ps over the corners (working runs of this round); ``out_buf``'s last stages are 24/19 and
       66/53.
     - guarded
   * - DR-22 The project's measurements had no tests
     - Spur, phase, lock and duty arithmetic ran untested.
     - serious
     - Known-answer tests of each measurement: a factor of 2, a swapped edge or sign, unequal
       values in both orders, a garbled input that must fail.
     - ``test_common.py``, ``test_ring.py``, ``test_detector.py``, ``test_divider.py``,
       ``test_refpath.py``, ``test_comparator.py``, ``test_loop_measure.py``, ``test_loop_bench.py``,
       ``test_model.py``, ``test_budget.py``. The co-simulation's self-check was rewritten for
       the whole logic.
     - guarded
   * - DR-23 The kickback bench used another filter
     - 10 kohm and 400 fF against the cell's 5.6 kohm ∥ 5.6 kohm and 1.58 pF: the step is about
       4 times too large.
     - lesser
     - The bench instantiates ``loop_filter``.
     - ``comparator`` row ``cmp_kickback`` through ``loop_filter`` itself: 0.0091 / 0.0084 / 0.0094 mV
       at tt / ss / ff in working runs of this round (the stand-in read about 3.4 times more);
       ``test_kickback_bench_uses_the_loop_filter`` passes.
     - guarded
   * - DR-24 Halving at every reversal stopped frequency acquisition
     - A 4 % residual beats VCTRL at 10 MHz and eight flips take the step to 1/256 LSB.
     - serious
     - Frequency first by count (band search, then a count-driven fine search), then the
       comparator's ladder.
     - ``rtl`` row ``logic_bench``: ``tb_model_ss`` and ``tb_model_ff`` cold starts with 2, 4 and
       6.5 % residual (6 % at ff, where one band step is 6.06 %); ``model`` row ``coldstart``.
     - guarded
   * - DR-25 The ladder's lag cost the relock budget
     - At ss a 1.5 % drift relocks in about 0.94 us against 1 us.
     - serious
     - Wait one loop lag before each decision at 1/4 LSB and below, and resume at wake the level
       held before standby unless the count shows drift.
     - ``model`` row ``relock``; ``tb_model_ss`` relocks with the VCTRL gain at 0.8 and a 1.5 %
       drift both ways within 250 cycles (230 measured). The wake rule departs from the fix: any
       count at wake restarts the step at 1 LSB, because one count is 4 to 10 LSB, which the fine
       levels walk slowly.
     - guarded
   * - DR-26 A closed-loop run from 1 LSB could not fit 30 minutes
     - At 18 s of CPU a cycle, 30 minutes buys 100 cycles against 122 to 220 needed.
     - serious
     - The transistor loop starts from a preset state at 1/16 LSB with a 200 ps phase step, and
       acquisition from 1 LSB is judged in the model.
     - The whole transistor run took 52 to 55 minutes a corner in the clean-clone sign-off run of
       a5f406d, so the loop bench is now the specification's two runs: a settling run with the
       ring and dividers as phase-domain cells fitted to the ring bench at the corner, and ten
       reference cycles of the whole transistor loop started in lock, which must count N and
       correct with the right sign. Their times are in the README's section "CI time". The
       settling run's stop at 480 ns was XSPICE's breakpoint spacing meeting a double's (item 49
       of *meiri-quadlock: design notes*, "CI time and the loop's two runs"); with minbreak set
       it runs 130 cycles, which the level's settling near cycle 93 at ss needs, and in the
       clean-clone sign-off run of 6387f7f the loop locked at all six points.
     - guarded
   * - DR-27 The overshoot comparison was decided by one integer step
     - One 13 to 47 ps step of difference is a 20 to 50 % overshoot error.
     - serious
     - A 200 ps step at a preset 1/16 LSB level with a short wait, phase averaged over 8 cycles,
       the same ΣΔ and LFSR state in model and transistors.
     - ``loop`` row ``model_overshoot`` (unmet: the transistors' overshoot is 0.1 to 2 % of the
       step, so a few ps of difference is a large relative error).
     - guarded
   * - DR-28 Auto-zeroing on VMID pulled the replica reference back
     - 20 fF charged to VMID every cycle acts like 200 kohm and keeps half of the DR-17 gap.
     - serious
     - The comparator zeroes on VREF_LF, and the ring bench, the preset and the model use it.
     - ``cmp_sa`` zeroes on VREF_LF; the ring bench holds VCTRL at VREF_LF, the loop deck presets it
       (and ``cmp_sa``'s input capacitors at their operating point) and the model reads the OTA's
       transfer as VCTRL − VREF_LF. ``comparator`` row ``cmp_vref_gap`` at 0 and 100 °C with the
       comparator clocked on its real reference (DR-17).
     - guarded
   * - DR-29 The OTA's input offset swamped the static phase error
     - 20 threshold-mismatch seeds give 62 to 76 mV sigma at the OTA input, 64 to 78 ps sigma.
     - serious
     - OTA input sigma and systematic offset at most 2 mV, by degeneration, larger loads or an
       offset trim set at start-up.
     - ``mismatch`` bench (30 fixed seeds): rows ``phase_error_mismatch`` and ``ota_offset``. Every
       current-defining OTA device is an 8-high stack of 8× the fins: sigma 10.0 to 14.1 mV (from
       60 mV). Unmet (working runs of this round): ``phase_error_mismatch`` 92.8 ps at tt, 106.5 ps at
       ff (94.5 ps at ss with an earlier edge weighting), ``ota_offset`` 40.0 / 35.7 / 42.4 mV.
       Open: the OTA needs an offset trim set at start-up through the comparator (not built);
       ``ref_buf``'s squaring stages give the largest share, 72.6 ps at tt (not mended).
     - partly guarded
   * - DR-30 Kvco followed temperature threefold
     - 0.48 GHz/V at ff, 100 °C to 1.47 GHz/V at tt, 0 °C, with the row run at one temperature.
     - serious
     - Hold Kvco at both temperature ends, by a bias-tracking tuning or a Kvco calibration.
     - ``ring`` row ``ring_kvco`` at ``temp = [0, 100]`` at every corner: 0.864 to 1.135 GHz/V
       (working runs of this round), against 0.48 to 1.47 on the first cut (DR-18).
     - guarded
   * - DR-31 The output buffer's duty missed 50 ± 2 % under mismatch
     - Up to 12 of 20 seeds fall outside 48 to 52 %.
     - serious
     - A duty-cycle correction loop in ``out_buf``.
     - A duty-cycle correction loop in ``out_buf`` (clk_out averaged against vdd/2, correcting legs
       on the first stage). ``buffer`` rows ``duty_low`` and ``duty_high`` over 30 seeds at each N:
       48.86 to 51.20 % at tt, ss 0 and 100 °C, ff 0 °C (working runs of this round). Listed,
       outside CI's corners: ff, 100 °C, N = 28 gives 47.67 % (the loop centres clk_out's area, not
       its mid-level crossing); two attempts recorded.
     - guarded
   * - DR-32 Light bench loads hid misses
     - ``div2_iq`` loaded by ``qspd``'s gates gives +3.4 to +5.7 ps of I/Q error against ±2 ps.
     - serious
     - Every block bench drives and loads its block with its real neighbours on a ``bias_cgm``
       instance, and output ports carry their wire load.
     - Block benches on ``pll_analog``'s own neighbours and a ``bias_cgm`` instance, wire loads on
       the leaves' output ports, REF_I a net in ``pll_analog``. ``div2_iq`` mended (equal dummy
       loads, 5:4 outputs, weak pairs): ``div_iq_n28`` +0.11 / −1.08 / +0.53 ps, ``div_compl_skew``
       0.75 / 0.92 / 0.62 ps; ``det_kpdg`` on ``bias_cgm`` 0.395 / 0.367 / 0.392 V/rad before the
       stacked OTA (tt / ss / ff, working runs of this round).
       ``test_detector_bench_runs_on_bias_cgm`` and ``test_divider_bench_loads_the_chain_with_qspd``
       pass.
     - guarded
   * - DR-33 The frequency plan's rows aimed at the wrong corners
     - The rule span ≥ 2 × step + 3 % fails at ss where the fixed 16 % row passes.
     - serious
     - A row for the rule beside the 16 % row, re-centring inside codes 72 to 183, a bank plan
       that holds the step at ss and the coverage at ff.
     - ``ring`` rows ``coarse_step``, ``coarse_coverage``, ``fine_span``, ``fine_rule`` (span − 2 ×
       largest step − 3 % ≥ 0 at each corner), ``range_7g0``. The logic and the ring bench re-centre
       inside 72 to 183. The bank elements are part metal, part MOS capacitor: coverage 2.64 to 2.69
       at every corner end (working runs of this round). Open: ``coarse_step`` at ss, 100 °C,
       6.609 % against 6.5 (two trims gave 6.53 % at ss and 6.60 % at ff); the margin is within the
       bench's resolution of about 0.15 % a step at its earlier 10-cycle count.
     - partly guarded
   * - DR-34 The OTA's offset was the static phase error
     - The comparator nulls VCTRL − VREF_LF, so the OTA's 11 to 13 mV σ input offset is 36.5 ps of
       the 92.9 ps (|mean| + 3σ, tt) under mismatch.
     - serious
     - The comparator senses the detector's differential output through an isolating RC, so
       that the OTA's offset moves VCTRL and not the phase.
     - ``cmp_sa`` senses qspd's ``outp`` and ``outn`` through 750 kohm and 16 fF a side
       (*meiri-quadlock: design notes*, item 81). The ``mismatch`` bench prints the OTA's share as
       the detector's balance moved by the seeds' OTAs (0.0003 ps at tt in a working run) and
       ``vctrl_shift_3sigma_mv`` (G·Vos, 24 mV); the ``comparator`` bench's ``cmp_threshold`` rows
       at both temperature ends and at VMID ± 20 mV take the place of ``cmp_vref_gap``.
       ``ota_offset`` stays unmet and ``phase_error_mismatch`` unmet for the reference share, both
       listed in ``signoff/pending``.
     - guarded
   * - DR-35 ref_buf's squaring stage turned threshold mismatch into edge shift
     - Stage 2's trip-point mismatch on x1's 0.25 mV/ps slope moves each REF edge about 20 ps σ:
       72.5 ps of the 92.9 ps.
     - serious
     - A slow duty loop in each buffer nulling the averaged out − outb into stage 2's bias.
     - A duty loop in each buffer was built on a branch and not merged: it cut the reference share
       from 72.6 to 17.8 ps at tt but moved ``ref_iq_error`` to −5.6 ps at ff, 0 °C and did not
       settle at ss in the bench's cycles (*meiri-quadlock: design notes*, item 92). Read at the
       pulses' centres, as the detector weighs the edges (DR-48), the same trip offsets leave the
       balance nearly where it was: the ``mismatch`` bench's reference share is 8.54 / 13.03 /
       4.91 ps and ``phase_error_mismatch`` is met (12.86 / 19.85 / 10.01 ps, working runs of
       3ca5bdd and f0daaa7). The widths they part remain (DR-53).
     - partly guarded
   * - DR-36 The model was better damped than the transistors
     - After the 190 ps step the settling run overshoots 6.0 / 1.3 / 8.8 / 9.4 % of the step, the
       model 2.9 / 0.3 / 5.1 / 5.4 % (tt and ss, N = 28 and 32; clean-clone run of 7682471); at ff,
       N = 32 0.170 against 0.267 % (design notes item 79).
     - serious
     - The same start in both (release phase, override load, first decision, ΣΔ and LFSR), then
       the lag found by swapping one block at a time for its stand-in.
     - ``loop`` row ``model_overshoot``, unmet at tt, ss and ff, N = 32 and listed in
       ``signoff/pending``; no attempt recorded yet.
     - open
   * - DR-37 CI stood near its hard limit
     - The clean-clone ``.ci/run`` took 8,154 s with a wire study beside it and 79 min 43 s alone,
       on 582 minutes of CPU, with up to 21 simulators at once on 8 cores.
     - serious
     - CPU time of every bench run measured in CI's own run; the largest entries cut; never more
       simulators than cores; the longest benches first.
     - Every simulator takes one of the machine's cores (``common.Cores``), the loop's runs
       first; each simulator's CPU is written beside its run and ``make test`` prints the table by
       bench and point (``scripts/cputime.py``, ``test_cputime``), which the README keeps from the
       clean-clone run named there. The cuts of the loop's codes and check run, the model's kick
       runs and the loop's model side, the ring's temperature ends, the comparator, buffer and
       mismatch decks are in *meiri-quadlock: design notes*, items 55 to 64; the second round
       (the settling run's charge tolerance and 10 ps ceiling, the check run's start, the loop's
       model side, the ring's run lengths and its two points at one temperature, the reference
       gap's extrapolated settle, the logic and divider benches side by side) in items 70 to 77.
       The clean-clone run of 7682471 took 43.3 minutes on 317 minutes of CPU (README, CI time);
       the same settling deck ran at half that speed on the morning's machine, so the margin
       depends on the machine (README, CI time).
     - guarded
   * - DR-38 No circuit fault moved a model row
     - The four circuit faults fail ring, detector, bias and divider rows only.
     - serious
     - A fifth circuit fault, a slip in a cell the model takes its parameters from, failing a
       model row.
     - Not built; listed in ``signoff/pending`` (``fault_model_row``).
     - open
   * - DR-39 ``make blocks`` left out the buffer bench
     - The target ran ring, divider, detector, comparator and reference path only.
     - serious
     - The buffer bench added; the reference path stays.
     - ``test_blocks_runs_the_five_benches_of_daily_use_and_the_reference_path`` (``make -n
       blocks CORNER=ff`` names the buffer bench at N = 32).
     - guarded
   * - DR-40 Plots and crossings were stale
     - ``tuning.png`` is the first cut's ring, ``phase_noise.png`` predates the footer filter, and
       the crossing rows come from runs before the 40 pF footer filter.
     - serious
     - Redraw from named runs of the landed design, and rerun the crossings.
     - Not done; the README says which run each plot comes from, and the crossing rows in
       ``signoff/pending`` say their runs predate the filter.
     - open
   * - DR-41 Margins thin at the edges of their rows
     - Relock at ff 0.968 µs against 1 µs; ``coarse_coverage`` and ``div_compl_skew`` negative at
       doubled wire loads.
     - serious
     - Widen each margin in the design; ``make budget`` measures its loop as the model bench does.
     - The rows themselves. ``div_compl_skew`` at 0.3 fF is now 0.498 ps (div2_iq mended, DR-50);
       ``coarse_coverage`` at 0.3 fF and the relock and logic-bench margins are still listed in
       ``signoff/pending`` or not widened.
     - open
   * - DR-42 The fine bank's ΣΔ puts idle tones on the clock
     - In lock at ss, N = 28 the fine code steps one LSB one cycle in six: a 7 ps peak-to-peak
       sawtooth with sidebands near −27 dBc at 35 to 42 MHz.
     - serious
     - A ΣΔ output step at least 8× smaller in frequency.
     - Not part of the specification's rows; no fractional-spur figure yet.
     - open
   * - DR-43 A self-biased squaring stage cuts the edge shift only 2.5×
     - At tt a 5 mV shift on stage 2's NMOS moves REF_I's edges by −9.8 / +10.7 ps as landed and
       −3.8 / +4.4 ps self-biased.
     - serious
     - A slow duty loop per buffer, or stage 2 at about six times its fins.
     - Not merged (as DR-35); the duty-loop trial's figures are in *meiri-quadlock: design
       notes*, item 92.
     - open
   * - DR-44 The detector's output common mode follows its tails' mismatch
     - 1σ on each qspd tail moves the output common mode by 53 to 79 mV.
     - serious
     - A slow common-mode loop on the NMOS tail; the comparator zeroed at its inputs' common mode.
     - qspd's common-mode loop on its NMOS tail (*meiri-quadlock: design notes*, item 86); the
       ``mismatch`` bench's ``det_cm_spread`` row (≤ 20 mV, 18.05 mV at tt in a working run) and
       the comparator's threshold rows at VMID ± 20 mV; ``cmp_sa`` zeroes on its inputs' own common
       mode.
     - guarded
   * - DR-45 A kickback row at the detector's outputs let the comparator's null move 13× further
     - A 0.2 mV limit at outp − outn admits 2.7 ps through the comparator's series R.
     - serious
     - The threshold measured through the real R and C from two 32 kohm sources.
     - The ``comparator`` bench servoes two 32 kohm sources through the cell's own R and C
       (``cmp_threshold`` rows), and the ``mismatch`` bench's ``cmp_share`` row holds the threshold
       at 3σ as a phase to 3 ps (three attempts, *meiri-quadlock: design notes*, item 85).
     - guarded
   * - DR-46 A parked wake count reads the OTA's offset as drift
     - With a 3σ OTA offset at ff a 64-cycle parked count reads about one quadrant, restarting the
       ladder at 1 LSB.
     - serious
     - Park only in standby; at wake the OTA runs with VCTRL free.
     - The sequencer parks VCTRL only in standby; the wake check runs with the OTA on and reads
       the comparator as well as the count (*meiri-quadlock: design notes*, items 90 and 91). The
       model bench's relock row is the worse of ±42.6 mV of OTA offset (``relock_us_vos_pos``,
       ``relock_us_vos_neg``); the logic bench's wake cases run at both signs.
     - guarded
   * - DR-47 The loop bench's length
     - At the 3 ps ceiling from the 1/16 LSB preset, ss reaches level 8 at cycle 93, so the
       window needs about 125 cycles.
     - lesser
     - The settling run is 130 cycles; a short run beside a level-8 run stays an option.
     - The README's CPU table from the clean-clone run gives each loop point's CPU and wall time
       beside every other bench's; the two-run proposal is not built. The settling run's points
       were cut instead by its step control (chgtol 1e-17 under a 10 ps ceiling, *meiri-quadlock:
       design notes*, item 77), its 130 cycles kept.
     - guarded
   * - DR-48 The static phase error was measured against REF_I's rising edge
     - A ref_buf trip offset moves REF_I's rise late and its fall early alike; the XORs weigh both
       edges, so the balance holds, yet the bench counted the rise (21.3 ps σ at tt; reference
       share 66.5 ps).
     - serious
     - DIV_I's phase against REF_I's at the detector, each at its pulse's centre, less the ideal
       balance, in the mismatch bench and the loop bench alike.
     - ``mismatch`` row ``phase_error_mismatch`` and ``loop`` row ``phase_error`` at the centres;
       ``test_mismatch.py`` (a trip offset leaves the reference share near zero, common REF and DIV
       delays cancel); whole chains of the nominal and the worst seeds with the comparator
       sampling print their balance against the seed's total (``wholechain``).
     - partly guarded: the rows read the centres (``phase_error_mismatch`` 12.44 ps at tt by the
       sums, working run of 2b393ff), but the whole chain of seed 9 balances 15.8 ps from its sum
       (*meiri-quadlock: design notes*, item 103; ``signoff/pending``, phase_error_whole_chains)
   * - DR-49 The model's overshoot was compared below what the runs resolve
     - After the 1/16 LSB preset the settling run overshoots 0.13 ps at ff, N = 32, inside the
       ΣΔ's 1.9 to 7.6 ps sawtooth: model_overshoot read 487 %.
     - serious
     - Compare on a step with the ΣΔ quiet (a whole fine code at level 8 with a long wait) in
       the model and a settling deck alike; the lock run unchanged.
     - ``loop`` rows ``model_overshoot`` and ``model_settle`` on a 40-cycle quiet run beside the
       settling run, each point printing both overshoots and settling times in ps and cycles and the
       averaged phase's spread; ``tests/test_loop_quiet.py``; the model's detector starts from what
       the run's comparator reads before the release (*meiri-quadlock: design notes*, items 100 and
       101).
     - partly guarded: ``model_settle`` is met where run (0 %); ``model_overshoot`` on the quiet
       step stays unmet (34 % at tt, N = 28; under 0.03 ps at ff) and is listed in
       ``signoff/pending``
   * - DR-50 A row once met was moved to the pending list
     - div_compl_skew, met at every corner, read 1.009 / 1.197 / 0.819 ps after qspd's
       common-mode loop and went to ``signoff/pending``.
     - serious
     - Mended in div2_iq: the logic pin's wire twinned on DIV_Ib and DIV_Qb, the slave's output
       NMOS at 5 fins (*meiri-quadlock: design notes*, item 95).
     - ``divider`` row ``div_compl_skew`` at every corner (0.359 / 0.569 / 0.278 ps, working runs
       of 3d304f8; 0.498 ps at 0.3 fF); ``test_div2_iq_complements_carry_equal_wire``.
     - guarded
   * - DR-51 The comparator's threshold keeps an offset that its zeroing should store
     - cmp_share 3.75 ps at ss against 3; the threshold's σ follows stage 1's pair.
     - serious
     - Vary one part at a time and cut what survives the zeroing.
     - ``mismatch`` row ``cmp_share``, unmet at ss and listed in ``signoff/pending``; the
       one-part-at-a-time study is not made.
     - open
   * - DR-52 Lesser: the flow's slack from two runs, VCTRL's dip at the release, issue numbers
       in the pending list
     - The README quoted two runs' slack; VCTRL dips 19.5 to 25 mV after the release in the check
       runs; the pending list named work by issue number.
     - lesser
     - The README's flow figures come from the one run it names; the dip's cause is the OTA
       enabled before the dividers' first edges (*meiri-quadlock: design notes*, item 97); the
       pending list speaks in the project's terms.
     - The README's results table and text; the dip's mend (the OTA and the park's release one
       cycle after div_en) is not made and is listed in ``signoff/pending``
       (``ota_enable_at_release``).
     - partly guarded
   * - DR-53 Under mismatch REF's pulse widths break the detector's cancellation at f_ref
     - REF widths vary by 43 to 60 ps σ; the paths' pulses part, the detector's output carries
       f_ref, VCTRL's ripple passes its 1 mV budget, and the comparator's sampling aliases it to
       a static error.
     - serious
     - The reference buffers' duty loop; ref_iq_error and the skews read at the centres.
     - ``mismatch`` row ``ref_width_sigma`` (5 ps σ: unmet, 47.8 / 46.1 / 59.7 ps, listed in
       ``signoff/pending``); share ``fref_alias`` inside ``phase_error_mismatch``; the whole
       chains print VCTRL's f_ref ripple and spur at the worst seeds; ``refpath`` rows
       ``ref_iq_error``, ``ref_skew_i``, ``ref_skew_q`` at the centres (ref_iq_error unmet at ss
       and ff, listed). The duty loop is not merged (``ref_buf_duty_loop``).
     - partly guarded

Lesser findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 30 10

   * - Case
     - Fix
     - Covered by
     - State
   * - The divider count crosses into the REF_CK domain, and zero-delay co-simulation cannot
       show a torn read.
     - Gray-coded crossing, or a stop-then-read handshake.
     - ``tb_qlk_count`` counts with the divider started at 16 scattered phases of the reference;
       the edge count crosses Gray-coded.
     - guarded
   * - The fine bank's major carry 127 → 128, where the search parks, may step backwards.
     - Units of 64 LSB switched without a decoder, every element on one ring node.
     - ``ring`` row ``fine_monotonic`` on the carries 63, 127 and 191 at every corner; fault
       ``fine_msb_open``. A sweep of all 256 codes is not run.
     - partly guarded
   * - The loop run's length was not sized by count.
     - Measure the time per step and size the run by reference cycles.
     - The loop bench runs 70 reference cycles after the release, by count.
     - guarded
