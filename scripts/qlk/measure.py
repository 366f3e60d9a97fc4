"""The closed loop's measurements, from a transient record (bench `loop`).

Every function takes plain arrays and raises ValueError on a missing, short or garbled record,
so a bench that cannot measure prints no figure.
"""
import math

import numpy as np


def _record(t, *cols):
    t = np.asarray(t, dtype=float)
    out = [np.asarray(c, dtype=float) for c in cols]
    if t.ndim != 1 or len(t) < 3:
        raise ValueError("record too short")
    if any(c.shape != t.shape for c in out):
        raise ValueError("record columns of unequal length")
    if not np.all(np.isfinite(t)) or any(not np.all(np.isfinite(c)) for c in out):
        raise ValueError("record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("record time does not increase")
    return (t, *out)


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear between points), rising or falling."""
    t, v = _record(t, v)
    s = v - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def phase_errors(ref_edges, div_edges, period):
    """Phase error at each reference edge: the nearest divider edge less the reference edge
    (positive: the divider is late).  Reference edges with no divider edge within half a period
    are left out.  Returns (reference edge times, errors)."""
    r = np.asarray(ref_edges, dtype=float)
    d = np.asarray(div_edges, dtype=float)
    if len(r) == 0 or len(d) == 0 or not np.all(np.isfinite(r)) or not np.all(np.isfinite(d)):
        raise ValueError("no edges")
    if np.any(np.diff(r) <= 0) or np.any(np.diff(d) <= 0):
        raise ValueError("edges out of order")
    j = np.clip(np.searchsorted(d, r), 1, len(d) - 1) if len(d) > 1 else np.zeros(len(r), int)
    if len(d) > 1:
        j = np.where(np.abs(d[j - 1] - r) < np.abs(d[j] - r), j - 1, j)
    e = d[j] - r
    keep = np.abs(e) < period / 2
    if not np.any(keep):
        raise ValueError("no divider edge within half a period of any reference edge")
    return r[keep], e[keep]


def centres(rises, falls, period, t_end):
    """Each pulse's centre, the mean of its rise and the first fall after it: the phase of its
    fundamental, which the detector's XORs weigh.  A fall must come 1/4 to 3/4 of a period after
    its rise; a rise whose fall the record ends before (t_end) gives NaN; a pulse with no fall,
    or one too narrow, raises."""
    r = np.asarray(rises, dtype=float)
    f = np.asarray(falls, dtype=float)
    if not np.all(np.isfinite(r)) or not np.all(np.isfinite(f)):
        raise ValueError("garbled edges")
    if np.any(np.diff(r) <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("edges out of order")
    out = np.full(len(r), np.nan)
    i = np.searchsorted(f, r, side="right")
    for k, (x, j) in enumerate(zip(r, i)):
        if j < len(f) and f[j] - x < 0.75 * period:
            if f[j] - x < 0.25 * period:
                raise ValueError(f"a pulse {(f[j] - x) * 1e12:.1f} ps wide from {x * 1e9:.4f} ns")
            out[k] = (x + f[j]) / 2
        elif x + 0.75 * period <= t_end:
            raise ValueError(f"no fall within 3/4 of a period after the rise at {x * 1e9:.4f} ns")
    return out


def sample(t, v, at):
    """v at the times `at` (linear)."""
    t, v = _record(t, v)
    at = np.asarray(at, dtype=float)
    if np.any(at < t[0]) or np.any(at > t[-1]):
        raise ValueError("sample time outside the record")
    return np.interp(at, t, v)


def mean_over(t, v, t0, t1):
    """Time average of v from t0 to t1 (trapezoids, the ends interpolated)."""
    t, v = _record(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError("averaging interval outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)) / (t1 - t0))


def code(t, bits, at, vdd):
    """Integer word of logic lines (LSB first) sampled at the times `at`."""
    out = np.zeros(len(np.atleast_1d(at)), dtype=int)
    for k, b in enumerate(bits):
        level = sample(t, b, at)
        if np.any(np.abs(level - vdd / 2) < 0.1 * vdd):
            raise ValueError(f"bit {k} between levels at a sample")
        out |= (level > vdd / 2).astype(int) << k
    return out


def sidebands(edges, harmonics, fref):
    """Reference spurs of a clock from its rising crossings, dBc.

    The crossings' deviation from a straight line is the clock's phase; its Fourier component
    at m*fref gives the peak deviation beta, and small-angle phase modulation puts beta/2 in
    each sideband.  A window of whole reference cycles leaks nothing between the harmonics.
    """
    tc = np.asarray(edges, dtype=float)
    if len(tc) < 16 or not np.all(np.isfinite(tc)) or np.any(np.diff(tc) <= 0):
        raise ValueError("too few or garbled clock edges")
    k = np.arange(len(tc))
    slope, t0 = np.polyfit(k, tc, 1)
    phi = 2 * math.pi * (tc - (k * slope + t0)) / slope
    out = {}
    for m in harmonics:
        z = np.sum(phi * np.exp(-2j * math.pi * m * fref * tc)) * 2 / len(tc)
        out[m] = 20 * math.log10(max(abs(z) / 2, 1e-15))
    return out


def lock_test(errors, levels, window=32, band=25e-12):
    """locked: the last `window` phase errors lie within `band` (max - min) and the step level
    holds one value in them.  Returns (locked, spread of the errors)."""
    e = np.asarray(errors, dtype=float)
    lv = np.asarray(levels)
    if len(e) < window or len(lv) < window or not np.all(np.isfinite(e)):
        raise ValueError(f"fewer than {window} cycles, or a garbled record")
    e, lv = e[-window:], lv[-window:]
    spread = float(np.max(e) - np.min(e))
    return bool(spread <= band and np.all(lv == lv[0])), spread


def averaged(x, n=8):
    """Mean of each n consecutive cycles (a trailing average), one value per cycle from n - 1 on."""
    x = np.asarray(x, dtype=float)
    if len(x) < n or not np.all(np.isfinite(x)):
        raise ValueError("record shorter than the average")
    return np.convolve(x, np.ones(n) / n, mode="valid")


def step_response(phase, n_avg=8, window=32, band=0.1):
    """Settling and overshoot of a phase step, from the phase per cycle averaged over n_avg.

    The final value is the mean of the last `window` cycles and the step is the first cycle's
    phase less it.  settle: cycles from the first cycle until the averaged phase stays within
    band * |step| of the final value (the average of cycles k - n_avg + 1 .. k counts at k).
    overshoot_pct: the averaged phase's largest excursion past the final value, away from the
    step's side, in % of |step| (0 if none).
    """
    p = np.asarray(phase, dtype=float)
    if len(p) < window + n_avg or not np.all(np.isfinite(p)):
        raise ValueError("record too short for the step response")
    final = float(np.mean(p[-window:]))
    step = float(p[0] - final)
    if step == 0:
        raise ValueError("no step")
    a = averaged(p, n_avg)
    dev = (a - final) / step
    outside = np.nonzero(np.abs(dev) > band)[0]
    settle = (outside[-1] + 1 if len(outside) else 0) + n_avg - 1
    overshoot = max(0.0, float(-np.min(dev))) * 100
    return {"settle_cycles": int(settle), "overshoot_pct": overshoot, "final": final, "step": step}


def quiet_response(phase, fine, n_avg=8, final=16, band=0.1):
    """A step's response with the sigma-delta quiet: step_response over the averaged phase with
    the last `final` cycles as the settled value, the overshoot also in seconds, and the spread
    (max - min) of the averaged phase over those cycles, the resolution that the overshoot is
    read to.  fine: the fine code per cycle, which must hold one value throughout (a toggle is
    the modulator's sawtooth, not the loop's response)."""
    p = np.asarray(phase, dtype=float)
    f = np.asarray(fine)
    if len(f) != len(p) or len(p) < final + n_avg:
        raise ValueError("record too short, or fine codes and phases of unequal length")
    if np.any(f != f[0]):
        moved = np.nonzero(f != f[0])[0]
        raise ValueError(f"the fine code left {int(f[0])} at cycles {list(int(k) for k in moved[:8])}: "
                         f"the sigma-delta was not quiet")
    r = step_response(p, n_avg=n_avg, window=final, band=band)
    a = averaged(p, n_avg)[-final:]
    r.update(overshoot_s=r["overshoot_pct"] / 100 * abs(r["step"]), spread_s=float(np.max(a) - np.min(a)))
    return r


def relative_pct(value, reference):
    """100 |value - reference| / |reference|."""
    if reference == 0 or not math.isfinite(value) or not math.isfinite(reference):
        raise ValueError("no reference to compare with")
    return 100 * abs(value - reference) / abs(reference)


def fom_db(jitter_s, power_w):
    """10 log10((jitter / 1 s)^2 * power / 1 mW)."""
    if not (jitter_s > 0 and power_w > 0):
        raise ValueError("jitter and power must be positive")
    return 10 * math.log10(jitter_s ** 2 * power_w / 1e-3)
