import contextlib
import copy
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import common, comparator, detector, noise, ring

ROOT = common.ROOT
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"
TOP = "qlk_model"

T_REF_PS = 4000.0
T_STEP_PS = T_REF_PS / 64          # the model's tick, the top's T_STEP_PS
FINE_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
# the fine bank's bit weights are not binary (code 176 sits 0.44 % off the line through 160 and
# 192 at ss), so around preset codes every code is measured
WINDOW = 4
VCTRL_POINTS = [-0.3, -0.2, -0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.1, 0.2, 0.3]
# runs from preset codes: VCTRL - VREF_LF stays within -28 to +83 mV (the step responses at the
# three corners and the jitter transfer at tt, N = 32, on the tables of ee4cc72); the model stops
# a run that leaves a table short of VCTRL_POINTS' ends
VCTRL_NEAR = [-0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.1, 0.2]
QSPD_THETA = [-0.5, -0.375, -0.3, -0.25, -0.2, -0.125, -0.0625, -0.02, -0.005, 0.0,
              0.005, 0.02, 0.0625, 0.125, 0.2, 0.25, 0.3, 0.375]
# runs from preset codes (the loop bench's step response and jitter transfer) read the curve within
# 0.05 cycle of balance (the records of ee4cc72: 0.047 cycle at most, 200 ps steps, 40 ps tones),
# which the points to +-0.0625 cycle bracket; the model stops a run that leaves the curve.  The
# run at -0.5 cycle stays for the OTA alone: qspd's output there (0.2 mV) is the OTA's point next
# to zero input
QSPD_NEAR = 0.125
DRIFT_C = 25.0
TEMP_RANGE = (0.0, 100.0)
LOCK_PS = 25.0
RESET_CYCLES = 4

# register map (the logic's)
CTRL, COARSE, FINE, LEVEL, WAIT = 0x0, 0x2, 0x3, 0x4, 0x5
N32, STANDBY, OVR_EN = 0x01, 0x02, 0x04

# jitter transfer: tones of TONE_AMP_PS, each settled TONE_SETTLE cycles, then read over
# TONE_WINDOW cycles, which hold a whole number of its periods (f = m * f_ref / TONE_WINDOW)
TONE_WINDOW = 1000
TONE_SETTLE = 300
TONE_AMP_PS = 40.0
TONE_M = [8, 16, 24, 32, 40, 48, 56, 64, 68, 72, 76, 80, 84, 88, 96, 104, 112, 120, 136, 160,
          200, 240, 320]
JTF_LOCK_CYCLES = 2000
BW_CENTRE_HZ = 18.5e6
K_NOMINAL = 7.6e7          # the loop budget's K at both N

# the OTA's input offset at 3 sigma: the mismatch bench's ota_offset figure at its worst corner
# (42.6 mV, DR-34); the standby cases run at both signs of it
OTA_OFFSET_3SIGMA_V = 42.6e-3

COLD_CYCLES = 8000
SLEEP_CYCLES = 250
SETTLED_CYCLES = 500      # locked this long before standby
RELOCK_AFTER = 3000

RECORD_COLUMNS = ["cycle", "time_ns", "dev_ps", "err_ps", "vctrl_mv", "coarse", "fine", "level",
                  "lock", "lol", "up", "running", "freq_hz"]


def log(*a):
    print(*a, file=sys.stderr)
    sys.stderr.flush()


# block parameters at the corner

def ring_f(env, coarse, fine, dv=0.0, temp=None):
    """The ring's frequency at these codes; ring.simulate bounds the run's length by its nearest
    run already made at this corner (ring.reach)."""
    tag = f"m_c{coarse}_f{fine}_v{1e3 * dv:+.0f}" + ("" if temp is None else f"_t{temp:g}")
    return ring.simulate(env, [(coarse, fine, dv)], tag, temp)[0]["f"]


def target_band(f128, ftarget):
    """The band search's band: from the slow end, the first band whose fine 128 reaches the target."""
    return next((c for c in range(15, -1, -1) if f128[c] >= ftarget), 0)


def fine_for(codes, periods, ftarget):
    """Fractional fine code where the period curve reaches 1/ftarget (period rises with the code)."""
    p = 1.0 / ftarget
    if p <= periods[0]:
        return float(codes[0])
    for k in range(1, len(codes)):
        if p <= periods[k]:
            return codes[k - 1] + (codes[k] - codes[k - 1]) * (p - periods[k - 1]) / (periods[k] - periods[k - 1])
    return float(codes[-1])


def window_codes(fine):
    """The codes measured one by one around a preset fine code."""
    return [k for k in range(fine - WINDOW, fine + WINDOW + 1) if 0 <= k <= 255]


def fill_periods(samples, codes):
    """Period at each of codes from {code: period}, linear between the measured codes."""
    known = sorted(samples)
    return [samples[k] if k in samples else float(np.interp(k, known, [samples[c] for c in known]))
            for k in codes]


def ring_params(env, ndivs, preset=None, ready=None):
    """The ring's table. preset: {ndiv: (coarse, fine)} of the loop bench (the ring bench's
    search); with a preset for every channel the table is preset_table's, else a preset's band is
    the target band and its codes around the fine code are each measured, other bands taking
    those codes on the line between their own samples.
    ready(ndiv, coarse, fine, f): called as soon as a channel's codes and the ring's frequency
    at them are known, while the rest is still measured (the jitter budget starts from there).
    Independent runs go side by side (ring.together)."""
    preset = {n: c for n, c in (preset or {}).items() if n in ndivs}
    vpoints = VCTRL_POINTS
    if preset and set(preset) == set(ndivs):
        f128, targets, bands, samples, codes, f_ring, table = preset_table(env, preset)
        temps = [env.temp]
        vpoints = VCTRL_NEAR
    else:
        # with ready, the runs up to N = 32's codes come first to a free slot: the budget waits on them
        first = common.urgent if ready is not None else contextlib.nullcontext
        with first():
            f128 = ring.together([lambda c=c: ring_f(env, c, 128) for c in range(16)])
        log("model: ring at fine 128: " + ", ".join(f"{c}:{f/1e9:.4f}" for c, f in enumerate(f128)) + " GHz")
        if any(f128[c + 1] >= f128[c] for c in range(15)):
            raise common.SimError(f"model: ring bands not falling with the coarse code: {f128}")
        targets = {n: preset[n][0] if n in preset else target_band(f128, n * 250e6) for n in ndivs}
        # sampled bands: the slowest, the targets and one faster than the fastest target, which is as far
        # as the search (from the slow end) and re-centring go; faster bands take that band's curve (at
        # tt, band 0 at fine 0 is near 14 GHz, where clk_out no longer follows the ring)
        bands = sorted({max(0, min(targets.values()) - 1), 15, *targets.values()})
        samples, codes, f_ring = {}, {}, {}

        def at_codes(n):
            """A channel's fine code (the search's, or the preset) and the ring's frequency there."""
            b = targets[n]
            own = [samples[b][c] for c in FINE_CODES]
            codes[n] = preset[n][1] if n in preset else int(round(fine_for(FINE_CODES, own, n * 250e6)))
            f_ring[n] = (1.0 / samples[b][codes[n]] if codes[n] in samples[b] else
                         ring_f(env, b, codes[n]))
            if ready is not None:
                ready(n, b, codes[n], f_ring[n])

        def band(b):
            with first() if b == targets.get(32) else contextlib.nullcontext():
                fs = ring.together([lambda c=c: f128[b] if c == 128 else ring_f(env, b, c)
                                    for c in FINE_CODES])
            if any(y >= x for x, y in zip(fs, fs[1:])):
                raise common.SimError(f"model: band {b}: period not rising with the fine code: {fs}")
            samples[b] = {c: 1.0 / f for c, f in zip(FINE_CODES, fs)}
            if not preset:
                for n in sorted(n for n in targets if targets[n] == b):
                    with first() if n == 32 else contextlib.nullcontext():
                        at_codes(n)

        # the channels' own bands first, N = 32's first of all: its codes start the jitter budget
        order = sorted(bands, key=lambda b: (b not in targets.values(), b != targets.get(32), b))
        ring.together([lambda b=b: band(b) for b in order])
        extra = sorted({(b, k) for b, f in preset.values() for k in window_codes(f)} - 
                       {(b, k) for b in bands for k in FINE_CODES})
        if extra:
            fs = ring.simulate(env, [(b, k, 0.0) for b, k in extra], "m_window")
            for (b, k), r in zip(extra, fs):
                samples[b][k] = 1.0 / r["f"]
            log("model: ring around the preset codes: " + ", ".join(
                f"{b}/{k}:{r['f']/1e9:.4f}" for (b, k), r in zip(extra, fs)) + " GHz")
        if preset:
            ring.together([lambda n=n: at_codes(n) for n in sorted(targets)])
        table = sorted(set(FINE_CODES) | {k for _, k in extra})
        temps = [env.temp] + [env.temp + s * DRIFT_C for s in (-1, 1)
                              if TEMP_RANGE[0] <= env.temp + s * DRIFT_C <= TEMP_RANGE[1]]
        temps.sort()
    periods = {b: fill_periods(samples[b], table) for b in bands}
    dp = {b: [p - 1.0 / f128[b] for p in periods[b]] for b in bands}
    # VCTRL and temperature rows on each target band, at its first channel's codes
    own_rows = {}
    for n, b in sorted(targets.items()):
        own_rows.setdefault(b, n)
    runs = [(b, dv, None) for b in own_rows for dv in vpoints if dv != 0.0]
    runs += [(b, 0.0, t) for b in own_rows for t in temps if t != env.temp]
    got = dict(zip(runs, ring.together([lambda b=b, dv=dv, t=t: ring_f(
        env, b, codes[own_rows[b]], dv, t)
        for b, dv, t in runs])))
    g, h, kvco, lsb = {}, {}, {}, {}
    for n, b in sorted(targets.items()):
        near = [c for c in table if c in samples[b]]
        lo = max([c for c in near if c < codes[n]] or [near[0]])
        hi = min([c for c in near if c > codes[n]] or [near[-1]])
        lsb[n] = (samples[b][hi] - samples[b][lo]) / (hi - lo) * (n * 250e6) ** 2
        if b in g:
            kvco[n] = kvco[next(m for m in kvco if targets[m] == b)]
            continue
        code, f0 = codes[n], f_ring[n]
        g[b] = [1.0 if dv == 0.0 else got[(b, dv, None)] / f0 for dv in vpoints]
        h[b] = [1.0 if t == env.temp else got[(b, 0.0, t)] / f0 for t in temps]
        if any(y <= x for x, y in zip(g[b], g[b][1:])):
            raise common.SimError(f"model: band {b}: frequency not rising with VCTRL: {g[b]}")
        i0 = vpoints.index(0.0)
        kvco[n] = (g[b][i0 + 1] - g[b][i0 - 1]) / (vpoints[i0 + 1] - vpoints[i0 - 1]) * f0
        log(f"model: band {b} at fine {code}: Kvco {kvco[n] / 1e9:.3f} GHz/V, "
            f"temperature ratios " + ", ".join(f"{t:g} C: {x:.5f}" for t, x in zip(temps, h[b])))
    # bands without their own tuning and temperature rows take the nearest target band's
    for b in bands:
        if b not in g:
            near = min(g, key=lambda x: abs(x - b))
            g[b], h[b] = g[near], h[near]
    return {
        "ring_f128": f128, "ring_bands": bands, "ring_codes": table,
        "ring_dp": [x for b in bands for x in dp[b]], "ring_v": vpoints,
        "ring_g": [x for b in bands for x in g[b]], "ring_temps": temps,
        "ring_h": [x for b in bands for x in h[b]],
    }, {"targets": targets, "codes": codes, "periods": periods, "f128": f128, "f_ring": f_ring,
        "kvco": kvco, "fine_lsb_hz": lsb}


def preset_table(env, preset):
    """The ring's table for runs that start from preset codes and stay there (the loop bench's
    scenarios): the preset bands alone, each at fine 128 and at every code of the windows about
    the preset fine codes, measured by the runs the whole table takes for them.  The other bands'
    ring_f128 stay 0: the model stops if its ring runs there, or leaves the codes or the
    temperature of the table.  Returns (f128, targets, bands, samples, codes, f_ring, table)."""
    targets = {n: b for n, (b, _) in preset.items()}
    codes = {n: f for n, (_, f) in preset.items()}
    bands = sorted(set(targets.values()))
    table = sorted({k for f in codes.values() for k in window_codes(f)})
    measured = dict(zip(bands, ring.together([lambda b=b: ring_f(env, b, 128) for b in bands])))
    log("model: ring at fine 128 on the preset bands: " + ", ".join(f"{b}:{f/1e9:.4f}" for b, f in measured.items()) + " GHz")
    f128 = [measured.get(c, 0.0) for c in range(16)]
    own = [(b, k) for b in bands for k in table if k in FINE_CODES and k != 128]
    fs = dict(zip(own, ring.together([lambda b=b, k=k: ring_f(env, b, k)
                                      for b, k in own])))
    extra = sorted({(b, k) for b in bands for k in table} - {(b, k) for b in bands for k in FINE_CODES})
    if extra:
        points = [(b, k, 0.0) for b, k in extra]
        fs.update(zip(extra, (r["f"] for r in ring.simulate(env, points, "m_window"))))
    samples = {b: {k: 1.0 / (f128[b] if k == 128 else fs[(b, k)]) for k in table} for b in bands}
    log("model: ring around the preset codes: " + ", ".join(
        f"{b}/{k}:{1 / samples[b][k] / 1e9:.4f}" for b in bands for k in table) + " GHz")
    for b in bands:
        ps = [samples[b][k] for k in table]
        if any(y <= x for x, y in zip(ps, ps[1:])):
            raise common.SimError(f"model: band {b}: period not rising with the fine code: {ps}")
    f_ring = {n: 1.0 / samples[targets[n]][codes[n]] for n in preset}
    return f128, targets, bands, samples, codes, f_ring, table


def detector_tran(env, name, d, gsel, settle=6, avg=2, tmax=None):
    """The detector bench's qspd, OTA and filter on its ideal pulses, at either OTA gain.  A run
    stopped by a time step too small runs once more on half the largest step (ff: bias_cgm's enb
    at one phase point)."""
    if tmax is None:
        try:
            return detector_tran(env, name, d, gsel, settle, avg, detector.TMAX)
        except common.SimError as e:
            if "Timestep too small" not in str(e):
                raise
            log(f"model: {name}: stopped on its time step; once more on {detector.TMAX / 2:.3e} s")
            return detector_tran(env, name, d, gsel, settle, avg, detector.TMAX / 2)
    t1 = detector.T0 + settle * detector.T
    t2 = t1 + avg * detector.T
    lines = [common.deck_head(env, f"model detector {name}").rstrip()]
    lines += detector.bench_core(env, gsel=gsel) + detector.pulses(env.vdd, d)
    lines += [
        ".option method=trap",
        "Epd vpd 0 outp outn 1",
        "Elf vlf 0 vctrl vref 1",
        ".save v(vpd) v(vlf)",
        f".meas tran vpd AVG v(vpd) from={t1:.6e} to={t2:.6e}",
        f".meas tran vlf AVG v(vlf) from={t1:.6e} to={t2:.6e}",
        f".tran {tmax:.3e} {t2:.6e} 0 {tmax:.3e}",
        ".end", ""]
    m = common.parse_meas(common.run_ngspice("\n".join(lines), env.dir, name))
    return common.need(m, "vpd", "vlf")


def detector_params(env, ndivs=(28, 32), near=False):
    """qspd's curve and the OTA's transfer at the gain of each of ndivs.  The curve comes from the
    N = 32 gain's runs, or the N = 28 gain's without N = 32 (qspd's output at the two gains agrees
    to 1e-5 of its value at tt); a gain left out has a curve of 0, which the model refuses to run
    on.  near: the phases within QSPD_NEAR alone, for runs that start in lock (see there)."""
    dc = detector.run_dc_ac(env)
    r_lf = dc["z0"]
    gains = {32: 1, 28: 0}
    gsels = tuple(gains[n] for n in (32, 28) if n in ndivs)
    if not gsels:
        raise common.SimError(f"model: no OTA gain for N = {ndivs}")
    own = gsels[0]
    phases = [(i, th) for i, th in enumerate(QSPD_THETA) if not near or abs(th) <= QSPD_NEAR or th == -0.5]
    theta, vpd, pairs = [], [], {1: [], 0: []}
    runs = [(i, th, gsel) for i, th in phases for gsel in gsels]
    got = dict(zip(runs, common.side_by_side(
        [lambda i=i, th=th, gsel=gsel: detector_tran(env, f"m_det{gsel}_{i:02d}", th * detector.T, gsel)
         for i, th, gsel in runs])))
    for i, th in phases:
        for gsel in gsels:
            v_pd, v_lf = got[(i, th, gsel)]
            pairs[gsel].append((v_pd, v_lf / r_lf))
            if gsel == own and (not near or abs(th) <= QSPD_NEAR):
                theta.append(th)
                vpd.append(v_pd)
        log(f"model: detector at {th:+.4f} cycle: qspd {got[(i, th, own)][0]*1e3:+.2f} mV, OTA " + ", ".join(
            f"{pairs[g][-1][1]*1e6:+.2f} uA (N = {n})" for n, g in gains.items() if g in gsels))
    # the OTA's transfer, read where the detector drives it, one point per input level
    vid = sorted({round(v, 6) for v, _ in pairs[own]})
    curves = {1: [0.0] * len(vid), 0: [0.0] * len(vid)}
    for gsel in gsels:
        pts = sorted(pairs[gsel])
        xs = np.array([p[0] for p in pts])
        ys = np.array([p[1] for p in pts])
        curves[gsel] = [float(np.mean(ys[np.abs(xs - v) < 1e-6])) if np.any(np.abs(xs - v) < 1e-6)
                        else float(np.interp(v, xs, ys)) for v in vid]
    if len(vid) < 3:
        raise common.SimError(f"model: the detector gave {len(vid)} distinct output levels")
    i0 = theta.index(0.0)
    slope = (vpd[i0 + 1] - vpd[i0 - 1]) / (2 * math.pi * (theta[i0 + 1] - theta[i0 - 1]))
    if slope <= 0:
        raise common.SimError(f"model: qspd gain {slope:.4g} V/rad has the wrong sense")
    tau = 1.0 / (2 * math.pi * dc["pole"])
    kpdg = {}
    for n, gsel in gains.items():
        if gsel in gsels:
            j = vid.index(min(vid, key=abs))
            lo, hi = max(0, j - 1), min(len(vid) - 1, j + 1)
            kpdg[n] = slope * (curves[gsel][hi] - curves[gsel][lo]) / (vid[hi] - vid[lo]) * r_lf
    return {
        "qspd_theta": theta, "qspd_vpd": vpd, "ota_vid": vid,
        # no block run holds the divider stopped: the output starts at the balance
        "qspd_vpd_stopped": 0.0,
        "ota_i_n32": curves[1], "ota_i_n28": curves[0],
        "lf_r_ohm": r_lf, "lf_pole_hz": dc["pole"],
        # park gate (two 4-fin devices, a few kohm) against R_lf: a quarter of R_lf*C_lf, not measured
        "lf_park_tau_s": tau / 4,
    }, {"kpd": slope, "g_ratio": dc["g0"] / dc["g1"], "pole": dc["pole"], "r_lf": r_lf, "kpdg": kpdg}


def comparator_params(env):
    """The comparator on the detector's output: its threshold referred to the detector's balance
    (V, the comparator bench's servo at VMID) and its input RC's time constant from R_L."""
    pole, _ = comparator.pole_loss(env)
    offset = comparator.threshold(env, comparator.settle_cycles(pole), 0.0)["mv"] * 1e-3
    return {"cmp_offset_v": offset, "cmp_tau_s": 1.0 / (2 * math.pi * pole)}, {"cmp_pole": pole}


def extract(env, ndivs=(28, 32), preset=None, ready=None):
    """Every block's parameters from its own simulations at env's corner, in the folder
    model_blocks of env's run folder (so a bench running beside it shares no file).
    preset: {ndiv: (coarse, fine)}, the codes a loop run starts from; ready: see ring_params."""
    env = copy.copy(env)
    env.dir = Path(env.dir) / "model_blocks"
    env.dir.mkdir(parents=True, exist_ok=True)
    blocks, info = {"vdd": env.vdd, "t_ref_ps": T_REF_PS, "t_step_ps": T_STEP_PS, "temp_c": env.temp}, {}
    # the three blocks side by side: their runs share no file and no cache
    parts = common.side_by_side([lambda: ring_params(env, ndivs, preset, ready),
                                 lambda: detector_params(env, ndivs, near=bool(preset)),
                                 lambda: comparator_params(env)], limit=3)
    for p, i in parts:
        blocks.update(p)
        info.update(i)
    log(f"model: qspd {info['kpd']:.4f} V/rad, OTA gain ratio {info['g_ratio']:.4f}, filter pole "
        f"{info['pole']/1e6:.2f} MHz on {info['r_lf']:.0f} ohm, comparator offset "
        f"{blocks['cmp_offset_v']*1e3:+.4f} mV, input pole {info['cmp_pole']/1e6:.2f} MHz")
    return {"blocks": blocks, "info": info, "temp": env.temp}


# the logic bench's cases: block parameters typed from a run's block figures

CASE_FIGURES = ["vdd", "temp_c", "coarse_coverage", "fine_span_pct", "fine_pos_8g0", "kvco_ghz_per_v",
                "kpdg_v_per_rad", "g_ratio_n28", "lf_pole_mhz", "r_lf_ohm", "ota_max_ua",
                "cmp_offset_mv", "cmp_tau_ns", "drift_pct_per_c"]
CASE_BAND_8G0 = 5


def case_params(fig):
    """Block parameters from a few figures: equal-ratio bands with 8.0 GHz at fine_pos_8g0 of
    band CASE_BAND_8G0, a fine span linear in period, a linear Kvco, the detector's triangle
    of slope Kpd*G feeding an OTA that is linear up to its current limit, the filter's pole
    on R_lf, the comparator's offset and input RC, a linear temperature drift."""
    missing = [k for k in CASE_FIGURES if k not in fig]
    if missing:
        raise common.SimError(f"model: case figures missing: {', '.join(missing)}")
    ratio = fig["coarse_coverage"] ** (1 / 15)
    span = fig["fine_span_pct"] / 100
    half = span / (2 + span)                      # P(0) = P128 (1 - half), P(255) = P128 (1 + half)
    rel = lambda code: half * (code - 127.5) / 127.5
    p8 = 1 / 8.0e9
    p128_b = p8 / (1 + rel(255 * fig["fine_pos_8g0"]))
    f128 = [ratio ** (CASE_BAND_8G0 - c) / p128_b for c in range(16)]
    dp = [1 / f128[b] * rel(c) for b in (0, 15) for c in FINE_CODES]
    g = [1 + fig["kvco_ghz_per_v"] * 1e9 / 8.0e9 * v for v in VCTRL_POINTS] * 2
    drift = fig["drift_pct_per_c"] / 100
    temps = [0.0, 100.0]
    h = [1 + drift * (t - fig["temp_c"]) for t in temps] * 2
    r = fig["r_lf_ohm"]
    imax = fig["ota_max_ua"] * 1e-6
    vmax = imax * r
    return {
        "vdd": fig["vdd"], "t_ref_ps": T_REF_PS, "t_step_ps": T_STEP_PS, "temp_c": fig["temp_c"],
        "ring_f128": f128, "ring_bands": [0, 15], "ring_codes": FINE_CODES, "ring_dp": dp,
        "ring_v": VCTRL_POINTS, "ring_g": g, "ring_temps": temps, "ring_h": h,
        "qspd_theta": [-0.5, -0.25, 0.25, 0.5],
        "qspd_vpd": [0.0, -fig["kpdg_v_per_rad"] * math.pi / 2, fig["kpdg_v_per_rad"] * math.pi / 2, 0.0],
        "qspd_vpd_stopped": 0.0,
        "ota_vid": [-1.0, -vmax, vmax, 1.0],
        "ota_i_n32": [-imax, -imax, imax, imax],
        "ota_i_n28": [-imax * fig["g_ratio_n28"], -imax * fig["g_ratio_n28"],
                      imax * fig["g_ratio_n28"], imax * fig["g_ratio_n28"]],
        "lf_r_ohm": r, "lf_pole_hz": fig["lf_pole_mhz"] * 1e6,
        "lf_park_tau_s": 1 / (2 * math.pi * fig["lf_pole_mhz"] * 1e6) / 4,
        "cmp_offset_v": fig["cmp_offset_mv"] * 1e-3, "cmp_tau_s": fig["cmp_tau_ns"] * 1e-9,
        "div_release_ps": 0.0, "ref_step": [1e12, 0.0], "ref_offset_ppm": 0.0, "ref_tones": [],
    }


def read_case(path):
    """A case file: its '# figure name = value' header lines and its parameters."""
    fig, values = {}, {}
    for k, line in enumerate(Path(path).read_text().splitlines()):
        if line.startswith("# figure "):
            name, _, v = line[len("# figure "):].partition("=")
            fig[name.strip()] = float(v.split()[0])
        elif line.strip() and not line.startswith("#"):
            parts = line.split()
            n = int(parts[1])
            if len(parts) != n + 2:
                raise common.SimError(f"model: {path}:{k + 1}: {parts[0]} holds {len(parts) - 2} of {n} values")
            values[parts[0]] = [float(x) for x in parts[2:]]
    return fig, values


def write_case(path, fig, source):
    lines = [f"# block parameters of the model for the logic bench, from {source}",
             "# written by scripts/qlk/model.py case_params() from these figures:"]
    lines += [f"# figure {k} = {fig[k]:.6g}" for k in CASE_FIGURES]
    text = "\n".join(lines) + "\n"
    for name, v in case_params(fig).items():
        vals = list(v) if isinstance(v, (list, tuple)) else [v]
        text += f"{name} {len(vals)} " + " ".join(f"{float(x):.12g}" for x in vals) + "\n"
    Path(path).write_text(text)


# build and run

def sources():
    model = sorted(MODEL_DIR.glob("qlk_*.sv"))
    pkg = [p for p in model if p.stem == "qlk_model_pkg"]
    logic = sorted(RTL_DIR.glob("*.sv"))
    if not pkg or not any(p.stem == "quadlock_ctrl" for p in logic):
        raise common.SimError(f"model: no qlk_model_pkg.sv in {MODEL_DIR} or no quadlock_ctrl.sv in {RTL_DIR}")
    return [str(p) for p in pkg + [p for p in model if p not in pkg] + logic]


def build(folder, bias_cycles=None):
    """The model under Verilator (one job, no -march=native); returns the executable.
    bias_cycles: the logic's bias settle, when not its own default."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    obj = folder / "model_obj"
    if obj.exists():
        shutil.rmtree(obj)
    if shutil.which("verilator") is None:
        raise common.SimError("model: verilator not found")
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", TOP, "-Mdir", str(obj),
           "-o", TOP] + ([f"-GBIAS_CYCLES={int(bias_cycles)}"] if bias_cycles else []) + sources()
    with common.slot():
        p = common.run_process(cmd, cwd=folder, name="model build")
    (folder / "model_build.log").write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    exe = obj / TOP
    if p.returncode != 0 or not exe.exists():
        raise common.SimError(f"model: verilator build failed (log {folder / 'model_build.log'}):\n"
                              + "\n".join((p.stdout + p.stderr).splitlines()[-20:]))
    return exe


def write_params(path, values):
    lines = []
    for name, v in values.items():
        vals = list(v) if isinstance(v, (list, tuple)) else [v]
        lines.append(f"{name} {len(vals)} " + " ".join(f"{float(x):.12g}" for x in vals))
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """The monitor's record: a dict of arrays by column; a missing, empty or garbled record raises."""
    path = Path(path)
    if not path.exists():
        raise common.SimError(f"model: no record {path}")
    rows = []
    for k, line in enumerate(path.read_text().splitlines()):
        parts = line.split()
        if len(parts) != len(RECORD_COLUMNS):
            raise common.SimError(f"model: {path}:{k + 1}: {len(parts)} fields, {len(RECORD_COLUMNS)} expected")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise common.SimError(f"model: {path}:{k + 1}: not a number in '{line}'")
    if not rows:
        raise common.SimError(f"model: {path} is empty")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(RECORD_COLUMNS)}


def run(exe, folder, name, params, scenario):
    """One model run: the block parameters and a scenario; returns its record."""
    folder = Path(folder)
    pfile, rfile = folder / f"{name}.params", folder / f"{name}.record"
    for f in (rfile,):
        if f.exists():
            f.unlink()
    writes = scenario.get("host_writes", [])
    if any(w[0] < 1 for w in writes) or len({w[0] for w in writes}) != len(writes):
        raise common.SimError(f"model: {name}: register writes need distinct cycles from 1 on")
    values = dict(params["blocks"])
    values.update({
        "ref_step": scenario.get("ref_step", (1e12, 0.0)),
        "ref_offset_ppm": scenario.get("ref_offset_ppm", 0.0),
        "ref_tones": [x for tone in scenario.get("ref_tones", []) for x in tone],
        "div_release_ps": scenario.get("div_release_ps", 0.0),
        "ota_offset_v": scenario.get("ota_offset_v", 0.0),
        "reset_cycles": scenario.get("reset_cycles", RESET_CYCLES),
        "run_cycles": scenario["run_cycles"],
        "host_writes": [x for w in writes for x in w],
        "temp_steps": [x for s in scenario.get("temp_steps", []) for x in s],
    })
    write_params(pfile, values)
    with common.slot():
        p = common.run_process([str(exe), f"+params={pfile}", f"+record={rfile}"], cwd=folder, name=name)
    (folder / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "$finish" not in p.stdout + p.stderr:
        raise common.SimError(f"model: run {name} failed (exit {p.returncode}):\n"
                              + "\n".join((p.stdout + p.stderr).splitlines()[-10:]))
    rec = read_record(rfile)
    if len(rec["cycle"]) < scenario["run_cycles"] - 1:
        raise common.SimError(f"model: run {name} recorded {len(rec['cycle'])} of {scenario['run_cycles']} cycles")
    return rec


# measurements

def settle_cycle(rec, start, limit_ps=LOCK_PS):
    """First cycle from `start` after which the lock flag stays high and |err| stays within
    limit_ps to the end of the record; None if that never happens (or only on the last cycle)."""
    cyc, err, lock, running = rec["cycle"], rec["err_ps"], rec["lock"], rec["running"]
    if len(cyc) == 0:
        raise common.SimError("model: empty record")
    good = (lock > 0.5) & (np.abs(err) <= limit_ps) & (running > 0.5)
    bad = np.nonzero(~good & (cyc >= start))[0]
    first = (bad[-1] + 1) if len(bad) else int(np.searchsorted(cyc, start))
    if first >= len(cyc) - 1:
        return None
    return int(cyc[first])


def tone_response(rec, tones):
    """Complex jitter transfer at each tone: the output edge deviation (reference deviation
    plus the divider's error) over the reference's, both read over the tone's last whole
    periods. tones: (start, stop, freq_hz, amp_ps) with stop - start > TONE_WINDOW."""
    cyc, dev, err = rec["cycle"], rec["dev_ps"], rec["err_ps"]
    if len(cyc) == 0:
        raise common.SimError("model: empty record")
    out = []
    for start, stop, fm, amp in tones:
        sel = (cyc >= stop - TONE_WINDOW) & (cyc < stop)
        if np.count_nonzero(sel) != TONE_WINDOW:
            raise common.SimError(f"model: the record holds {np.count_nonzero(sel)} of the "
                                  f"{TONE_WINDOW} cycles of the {fm/1e6:g} MHz tone")
        t = (cyc[sel] - start) * T_REF_PS * 1e-12
        w = np.exp(-2j * math.pi * fm * t)
        x = np.sum(dev[sel] * w)
        y = np.sum((dev[sel] + err[sel]) * w)
        if abs(x) < 1e-3 * amp * TONE_WINDOW:
            raise common.SimError(f"model: no input at the {fm/1e6:g} MHz tone")
        out.append((fm, y / x))
    return out


def bandwidth_peaking(points):
    """-3 dB frequency and peaking (dB, >= 0) of a low-pass transfer sampled at rising
    frequencies: the crossing interpolated in dB against log f, the peak by a parabola through
    the largest sample and its neighbours in dB against log f."""
    if len(points) < 3:
        raise common.SimError(f"model: {len(points)} transfer points, at least 3 needed")
    fs = np.array([p[0] for p in points], dtype=float)
    db = np.array([20 * math.log10(abs(p[1])) for p in points])
    if np.any(np.diff(fs) <= 0) or not np.all(np.isfinite(db)):
        raise common.SimError("model: transfer points not at rising frequencies, or not finite")
    below = np.nonzero(db < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise common.SimError("model: the transfer never crosses -3 dB inside the tones")
    k = below[0]
    lf = np.log(fs)
    bw = math.exp(lf[k - 1] + (lf[k] - lf[k - 1]) * (-3.0 - db[k - 1]) / (db[k] - db[k - 1]))
    i = int(np.argmax(db))
    peak = db[i]
    if 0 < i < len(db) - 1:
        a, b, c = np.polyfit(lf[i - 1:i + 2], db[i - 1:i + 2], 2)
        if a < 0:
            peak = max(peak, c - b * b / (4 * a))
    return bw, max(0.0, float(peak))


def linear_transfer(f, k, tau, pole_hz):
    """H = L / (1 + L), L = K exp(-s tau) / (s (1 + s / wp)): the loop model of the jitter budget."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    loop = k * np.exp(-s * tau) / (s * (1 + s / (2 * math.pi * pole_hz)))
    return loop / (1 + loop)


def fit_loop(points, pole_hz):
    """K (1/s) and tau (s) of the linear loop model closest to the measured transfer (least
    squares on the complex points, a grid refined three times)."""
    if len(points) < 3:
        raise common.SimError(f"model: {len(points)} transfer points, at least 3 needed for the fit")
    fs = np.array([p[0] for p in points], dtype=float)
    hs = np.array([p[1] for p in points], dtype=complex)
    if not np.all(np.isfinite(hs)):
        raise common.SimError("model: transfer points not finite")
    k_lo, k_hi, t_lo, t_hi = 1e7, 1e9, 0.0, 5e-9
    for _ in range(4):
        ks = np.geomspace(k_lo, k_hi, 61)
        ts = np.linspace(t_lo, t_hi, 61)
        cost = np.array([[np.sum(np.abs(linear_transfer(fs, k, t, pole_hz) - hs) ** 2) for t in ts] for k in ks])
        i, j = np.unravel_index(np.argmin(cost), cost.shape)
        k_lo, k_hi = ks[max(i - 2, 0)], ks[min(i + 2, len(ks) - 1)]
        t_lo, t_hi = ts[max(j - 2, 0)], ts[min(j + 2, len(ts) - 1)]
    return float(ks[i]), float(ts[j])


def budget_loop(params, ndiv, points):
    """The jitter budget's loop at N = ndiv: K and tau fitted to the model's transfer, the
    filter's pole, and the blocks' gains at the channel's codes."""
    info = params["info"]
    k, tau = fit_loop(points, info["pole"])
    b = info["targets"][ndiv]
    return {"K": k, "tau_s": tau, "pole_hz": info["pole"], "ndiv": ndiv, "fref": 250e6,
            "kvco_hz_per_v": info["kvco"][ndiv], "kpdg_v_per_rad": info["kpdg"][ndiv],
            "fine_lsb_hz": info["fine_lsb_hz"][ndiv], "coarse": b, "fine": info["codes"][ndiv],
            "f_ring": info["f_ring"][ndiv]}


def jtf_figures(bws, peaks):
    """Of the channels' bandwidths the one farther from 18.5 MHz, and the larger peaking."""
    if not bws or set(bws) != set(peaks):
        raise common.SimError(f"model: bandwidths {bws} and peakings {peaks} do not match")
    return max(bws.values(), key=lambda b: abs(b - BW_CENTRE_HZ)), max(peaks.values())


# scenarios

def channel_bits(ndiv):
    return N32 if ndiv == 32 else 0


def coldstart(exe, folder, params, ndiv):
    sc = {"run_cycles": COLD_CYCLES, "host_writes": [(1, CTRL, channel_bits(ndiv))]}
    rec = run(exe, folder, f"coldstart_n{ndiv}", params, sc)
    c = settle_cycle(rec, 0)
    return rec, (None if c is None else c * T_REF_PS * 1e-6)


def relock(exe, folder, params, ndiv, temp_to, sleep_at, offset=0.0):
    """Locked from a cold start, standby at cycle sleep_at, the die moved to temp_to, wake:
    time from the wake write to the lock flag with the phase within LOCK_PS for good, in us.
    offset: the OTA's input offset (V) throughout the run."""
    wake = sleep_at + SLEEP_CYCLES
    sc = {"run_cycles": wake + RELOCK_AFTER, "ota_offset_v": offset,
          "host_writes": [(1, CTRL, channel_bits(ndiv)), (sleep_at, CTRL, channel_bits(ndiv) | STANDBY),
                          (wake, CTRL, channel_bits(ndiv))],
          "temp_steps": [(sleep_at + 10, temp_to)]}
    rec = run(exe, folder, f"relock_n{ndiv}_{temp_to:g}c_vos{1e3 * offset:+.1f}mv", params, sc)
    before = settle_cycle({k: v[rec["cycle"] < sleep_at] for k, v in rec.items()}, 0)
    if before is None:
        raise common.SimError(f"model: relock run N = {ndiv}: not locked before standby at cycle {sleep_at}")
    c = settle_cycle(rec, wake)
    return rec, (None if c is None else (c - wake) * T_REF_PS * 1e-6)


def preset_writes(ndiv, coarse, fine, level, wait):
    return [(1, COARSE, coarse), (2, FINE, fine), (3, LEVEL, level), (4, WAIT, wait),
            (5, CTRL, channel_bits(ndiv) | OVR_EN)]


def jtf(exe, folder, params, ndiv, coarse, fine):
    tones, start = [], JTF_LOCK_CYCLES
    for m in TONE_M:
        stop = start + TONE_SETTLE + TONE_WINDOW
        tones.append((start, stop, m * 250e6 / TONE_WINDOW, TONE_AMP_PS))
        start = stop
    sc = {"run_cycles": start + 1, "host_writes": preset_writes(ndiv, coarse, fine, 4, 8), "ref_tones": tones}
    rec = run(exe, folder, f"jtf_n{ndiv}", params, sc)
    if settle_cycle({k: v[rec["cycle"] < JTF_LOCK_CYCLES] for k, v in rec.items()}, 0) is None:
        raise common.SimError(f"model: jitter-transfer run N = {ndiv}: not locked before the tones")
    pts = tone_response(rec, tones)
    for fm, h in pts:
        log(f"model: N = {ndiv}: {fm/1e6:6.2f} MHz  {20*math.log10(abs(h)):+7.3f} dB  "
            f"{math.degrees(np.angle(h)):+7.1f} deg")
    return pts


def step_response(env, ndiv, coarse, fine, step_ps=200.0, level=4, wait=2, cycles=200,
                  params=None, folder=None, bias_cycles=16, exe=None, name="step"):
    """The loop bench's preset state in the model: codes, VCTRL parked at its reference through
    bias settle (bias_cycles, the loop bench's), LEVEL and WAIT through the register override,
    the divider released with the output step_ps late. Returns per reference cycle from reset
    release: cycle, phase_ps (the divider's edge after the reference's), fine, level, lock,
    vctrl_mv; and the parameters. exe: the model already built with bias_cycles."""
    folder = Path(folder or Path(env.dir) / f"model_step_n{ndiv}")
    folder.mkdir(parents=True, exist_ok=True)
    params = params or extract(env, (ndiv,), {ndiv: (coarse, fine)})
    exe = exe or build(folder, bias_cycles)
    sc = {"run_cycles": cycles, "host_writes": preset_writes(ndiv, coarse, fine, level, wait),
          "div_release_ps": step_ps}
    rec = run(exe, folder, f"{name}_n{ndiv}", params, sc)
    return {"cycle": rec["cycle"], "phase_ps": rec["err_ps"], "fine": rec["fine"], "level": rec["level"],
            "lock": rec["lock"], "vctrl_mv": rec["vctrl_mv"], "running": rec["running"], "params": params}


def jitter_s(env, params, ndiv=32):
    """The model's jitter estimate (s rms, 10 kHz to 100 MHz) at one channel from extracted
    params: the jitter transfer run, the loop fitted to it, then scripts/budget.py."""
    folder = Path(env.dir) / f"model_jitter_n{ndiv}"
    folder.mkdir(parents=True, exist_ok=True)
    exe = build(folder)
    info = params["info"]
    pts = jtf(exe, folder, params, ndiv, info["targets"][ndiv], info["codes"][ndiv])
    total = jitter_estimate(env, budget_loop(params, ndiv, pts))
    return None if total is None else total * 1e-12


def ndivs_of(args):
    n = getattr(args, "ndiv", None)
    return (n,) if n else (28, 32)


def jitter_estimate(env, loop):
    """scripts/budget.py's estimate for one channel's loop, or None when it is not there."""
    sys.path.insert(0, str(ROOT / "scripts"))
    try:
        import budget
    except ImportError as e:
        log(f"model: no jitter figure: scripts/budget.py cannot be imported ({e})")
        return None
    est = budget.estimate(env, loop)
    total = est.get("total_ps") if isinstance(est, dict) else None
    if total is None or not math.isfinite(total) or total <= 0:
        raise common.SimError(f"model: budget.estimate gave no total_ps: {est}")
    for k, v in est.items():
        if k.endswith("_ps") and k != "total_ps":
            log(f"model: jitter estimate, {k[:-3]}: {v:.4f} ps")
    return total


def print_relock(relocks):
    """relock_us_vos_pos and relock_us_vos_neg, the worst relock at each sign of the OTA's offset,
    and relock_us, the worse of the two; a sign with a run that never relocked prints neither
    its figure nor relock_us."""
    if set(relocks) != {+1, -1} or not all(relocks.values()):
        raise common.SimError(f"model: relock runs missing at a sign of the OTA's offset: {relocks}")
    worst = {}
    for sign, name in ((+1, "pos"), (-1, "neg")):
        if None not in relocks[sign]:
            worst[sign] = max(relocks[sign])
            common.figure(f"relock_us_vos_{name}", worst[sign], "{:.4f}")
    if len(worst) == 2:
        common.figure("relock_us", max(worst.values()), "{:.4f}")


def attempt(what, fn, *a):
    """fn(*a), or None with the reason on stderr: that figure is then not printed."""
    try:
        return fn(*a)
    except common.SimError as e:
        log(f"model: {what}: no figure: {e}")
        return None


def main(env, args):
    folder = Path(env.dir)
    standby_only = getattr(args, "bench", "model") == "standby"
    ndivs = ndivs_of(args)
    ready = None
    if standby_only or 32 not in ndivs:
        log("model: no jitter budget in this run (it prints no jitter figure): the budget's ring "
            "sensitivity and noise runs are left out")
    elif (ROOT / "scripts" / "budget.py").exists():
        # the budget's ring sensitivity runs (minutes) need only N = 32's codes: start them then
        def ready(n, coarse, fine, f):
            if n == 32:
                log(f"model: N = 32 at coarse {coarse}, fine {fine}: the jitter budget's ring "
                    f"sensitivity runs start beside the rest")
                noise.start_ring_noise(env, coarse, fine, ring.vbn_dc(env), f)
    with ThreadPoolExecutor(max_workers=1) as pool:
        built = pool.submit(build, folder)
        params = extract(env, ndivs, ready=ready)
        exe = built.result()
    temps = [env.temp + s * DRIFT_C for s in (-1, 1)
             if TEMP_RANGE[0] <= env.temp + s * DRIFT_C <= TEMP_RANGE[1]]

    colds, relocks = {}, {+1: [], -1: []}
    for n in ndivs:
        r = attempt(f"cold start N = {n}", coldstart, exe, folder, params, n)
        colds[n] = None if r is None else r[1]
        log(f"model: cold start N = {n}: " + ("no lock for good in the run" if colds[n] is None
                                               else f"{colds[n]:.3f} us"))
        for t in temps:
            for sign in (+1, -1):
                offset = sign * OTA_OFFSET_3SIGMA_V
                us = None
                if colds[n] is not None:
                    sleep_at = int(round(colds[n] / (T_REF_PS * 1e-6))) + SETTLED_CYCLES
                    r = attempt(f"relock N = {n} to {t:g} C, OTA offset {1e3 * offset:+.1f} mV", relock,
                                exe, folder, params, n, t, sleep_at, offset)
                    us = None if r is None else r[1]
                log(f"model: relock N = {n}, {env.temp:g} -> {t:g} C, OTA offset {1e3 * offset:+.1f} mV: "
                    + ("no lock for good in the run" if us is None else f"{us:.3f} us"))
                relocks[sign].append(us)
    print_relock(relocks)
    if standby_only:
        return 0

    bws, peaks, loops = {}, {}, {}
    for n in ndivs:
        b = params["info"]["targets"][n]
        code = params["info"]["codes"][n]
        pts = attempt(f"jitter transfer N = {n}", jtf, exe, folder, params, n, b, code)
        if pts is None:
            continue
        bp = attempt(f"jitter transfer N = {n}", bandwidth_peaking, pts)
        if bp is None:
            continue
        bws[n], peaks[n] = bp
        loops[n] = attempt(f"loop fit N = {n}", budget_loop, params, n, pts)
        log(f"model: N = {n}: jitter transfer -3 dB at {bws[n]/1e6:.3f} MHz, peaking {peaks[n]:.3f} dB")
        if loops[n] is not None:
            lp = loops[n]
            log(f"model: N = {n}: fitted loop K {lp['K']:.4g} /s, tau {lp['tau_s']*1e9:.3f} ns; blocks: Kpd*G "
                f"{lp['kpdg_v_per_rad']:.4f} V/rad, Kvco {lp['kvco_hz_per_v']/1e9:.4f} GHz/V give K "
                f"{lp['kpdg_v_per_rad'] * 2 * math.pi * lp['kvco_hz_per_v'] / n:.4g} /s; fine LSB "
                f"{lp['fine_lsb_hz']/1e6:.3f} MHz")

    for n in sorted(bws):
        common.figure(f"jtf_bw_mhz_n{n}", bws[n] / 1e6, "{:.3f}")
        common.figure(f"jtf_peaking_db_n{n}", peaks[n], "{:.3f}")
        if loops.get(n) is not None:
            common.figure(f"k_ratio_n{n}", loops[n]["K"] / K_NOMINAL, "{:.4f}")
    if len(bws) == len(ndivs):
        bw, peak = jtf_figures(bws, peaks)
        common.figure("jtf_bw_mhz", bw / 1e6, "{:.3f}")
        common.figure("jtf_peaking_db", peak, "{:.3f}")
    if loops.get(32) is not None:
        total = attempt("jitter", jitter_estimate, env, loops[32])
        if total is not None:
            common.figure("jitter_rms_ps", total, "{:.4f}")
    if None not in colds.values():
        common.figure("coldstart_us", max(colds.values()), "{:.4f}")
    return 0
