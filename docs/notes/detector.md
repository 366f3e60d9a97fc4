# Detector: qspd, ota, loop_filter (first cut)

Proportional path on transistors: `spice/qspd.sp`, `spice/ota.sp`, `spice/loop_filter.sp`, and
the bench `scripts/qlk/detector.py` (`python3 scripts/quadlock.py detector --corner tt`).

## Cells

| cell | ports after `vdd vss` | devices | what sets it |
|---|---|---|---|
| qspd | `refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn` | 14 | 20 uA tails (4 fins, 2x the 2-fin references), PMOS switches 10 fins at both levels, NMOS 8 fins (first level) and 2 (second), R_L 32k to vmid, C_D 10 fF |
| ota | `inp inn en gsel vbias out` | 24 | first cut: 32-fin NMOS pair on a 2-fin vbias tail (10 uA), B = 1.6. Replaced by the degenerated OTA of the section "OTA with a wide linear range" |
| loop_filter | `in park vmid vctrl` | 4 | R_lf 2.8k to vmid, C_lf 1.58 pF to vss, 100 ohm from `in`, 4-fin transmission gate and its inverter |

42 transistors for the proportional path. The ports are those of `docs/cells.md`.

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

## Figures (ideal pulses, ideal mirrors, ideal VMID; first-cut OTA)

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

## Design failures (cause and fix)

- **F1: device names.** PMOS devices named `P...` made ngspice stop ("Unable to find definition of
  model"). Cause: ngspice reads P as another element type. Fix: every device starts with N
  (`NP...` for PMOS), as `docs/cells.md` asks.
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

## Open (first cut; budgets later)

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
       of 2 f_ref at balance nominally, far more with tail mismatch unless item 2 is taken). This changes the architecture and is open (docs/review.md, DR-3).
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
   - Proposed CMFB, which was not put into `spice/qspd.sp` because `docs/cells.md` says "vmid sets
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

## OTA with a wide linear range

The closed behavioural loop showed that the first-cut OTA was too narrow. It is linear only for
|inp − inn| < 20 mV (±32 mrad) and its full scale is ±14 uA, which is ±38 mV on VCTRL, ±0.5 % of
frequency. From a quarter-cycle phase offset the proportional path slewed, the integral path's
acquiring gear overshot, and the loop limit-cycled with ±700 ps of phase. The architecture plans
an analog range of about ±0.15 V on VCTRL. `spice/ota.sp` is now a degenerated current-mirror OTA.
Ports, polarity, `en` and `gsel` are as before. The loop filter is the present one: 5.6 kohm to
each rail (2.8 kohm at vdd/2) with 1.58 pF.

### Cell (24 transistors, 1 resistor)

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

### Figures (detector bench, files as they are now)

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

### Scratch figures (not a project bench)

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

### Design failures (cause and fix)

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

### Open (wide-range OTA)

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
     offset comes down. It changes the architecture and is open (docs/review.md, DR-3).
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
