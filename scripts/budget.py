#!/usr/bin/env python3
"""Jitter budget at the output, 10 kHz to 100 MHz, by source (an estimate).

    python3 scripts/budget.py --corner tt [--ndiv 32]

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate built from simulated sensitivities and device noise (scripts/qlk/noise.py):
the ring's impulse sensitivity from charge kicks in transients of the loaded ring, the devices'
noise from .noise at bias points over its cycle, and .noise of the bias, the detector and the
reference path at their operating points.  The loop shapes each source through the linear model
L(s) = K exp(-s tau) / (s (1 + s / wp)): the reference side (reference path, detector, dividers)
through N H with H = L / (1 + L), the oscillator side (ring, bias, sigma-delta) through
E = 1 / (1 + L).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from qlk import common, noise, ring  # noqa: E402

F_LOW, F_HIGH = 10e3, 100e6
GRID = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 801)
K_BOLTZMANN = 1.380649e-23
SOURCES = ["ring", "bias", "reference", "detector", "sigma_delta", "divider"]

# reference edges that reach the detector independently each reference cycle: the I and the Q
# buffer (an edge and its complement come from one buffer, so they count once)
REFERENCE_EDGES = 2

# dividers: a bound from edge rate and noise, not a simulation.  Every gate stage from div_ck to
# the detector's DIV inputs adds the kT/C of a small node, sampled by its edge.
DIVIDER_STAGES = 16          # out_buf's divider branch, div2_tspc, div78_tspc, div2_iq
DIVIDER_NODE_C = 1e-15       # small, so the bound is high
DIVIDER_EDGE = 20e-12        # 10-90 %, slow, so the bound is high

# typed loop parameters for a standalone run: the sign-off run named in README.md's table of
# results (clean clone of commit 9fb6fae): det_kpdg, ring_kvco and lf_pole rows at each corner
TYPED_RUN = "README.md's table of results (sign-off run of commit 9fb6fae)"
TYPED = {"tt": {"kpdg_v_per_rad": 0.3991, "kvco_hz_per_v": 1.080e9, "pole_hz": 40.03e6},
         "ss": {"kpdg_v_per_rad": 0.3972, "kvco_hz_per_v": 0.5151e9, "pole_hz": 28.63e6},
         "ff": {"kpdg_v_per_rad": 0.3148, "kvco_hz_per_v": 1.360e9, "pole_hz": 61.94e6}}
TAU_S = 1e-9                 # sampling delay of the architecture's loop budget (section 4)
F_REF = 250e6


def loop_gain(f, loop):
    """L(j 2 pi f) = K exp(-j 2 pi f tau) / (j 2 pi f (1 + j f / pole))."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return loop["K"] * np.exp(-s * loop["tau_s"]) / (s * (1 + s / (2 * math.pi * loop["pole_hz"])))


def reference_transfer(f, loop):
    """|H|^2, H = L / (1 + L): low-pass from the reference side to the output (over N)."""
    L = loop_gain(f, loop)
    return np.abs(L / (1 + L)) ** 2


def oscillator_transfer(f, loop):
    """|E|^2, E = 1 / (1 + L): high-pass from the oscillator to the output."""
    return np.abs(1 / (1 + loop_gain(f, loop))) ** 2


def integrate(f, s):
    """Integral of a one-sided density over the grid (trapezoids)."""
    return float(np.trapezoid(np.asarray(s, dtype=float), np.asarray(f, dtype=float)))


def jitter_s(f, s_phi, f_out):
    """rms jitter (s) of a phase density (rad^2/Hz, one-sided) at an output of f_out."""
    return math.sqrt(integrate(f, s_phi)) / (2 * math.pi * f_out)


def sigma_delta_phase(fine_lsb_hz, fref):
    """Phase error (rad) a reference sample of the first-order sigma-delta on the fine LSB:
    2 pi T_ref df_LSB / sqrt(12)."""
    return 2 * math.pi * fine_lsb_hz / fref / math.sqrt(12)


def sigma_delta_density(f, fine_lsb_hz, fref):
    """Open-loop phase density (rad^2/Hz) of the sigma-delta at the ring.

    The modulator's error E[n] (white with the dither, one LSB / sqrt(12) rms) leaves it as
    (1 - z^-1) E in frequency, each value held one reference period; the ring integrates
    frequency into phase, which undoes the (1 - z^-1), so the ring's phase carries white noise
    of sigma_delta_phase per sample, with the hold's sinc^2 twice (hold, then the integral's
    ramp between samples).  It enters at the oscillator, so the loop high-passes it by E."""
    sigma = sigma_delta_phase(fine_lsb_hz, fref)
    return 2 * sigma ** 2 / fref * np.sinc(np.asarray(f) / fref) ** 4


def sampled_density(f, sigma_t, fref, edges=1):
    """Phase density (rad^2/Hz at f_ref) of independent edge jitter sigma_t, `edges` edges a
    reference cycle averaged by the detector: white up to edges * fref / 2."""
    sigma = 2 * math.pi * fref * sigma_t
    s = np.full(np.shape(f), 2 * sigma ** 2 / (edges * fref))
    s[np.asarray(f) > edges * fref / 2] = 0.0
    return s


def divider_edge_jitter(vdd, temp_c):
    """Bound on the divider chain's edge jitter (s): kT/C of every stage over its slew rate."""
    kt_c = K_BOLTZMANN * (temp_c + 273.15) / DIVIDER_NODE_C
    slew = 0.8 * vdd / DIVIDER_EDGE
    return math.sqrt(DIVIDER_STAGES * kt_c) / slew


def log_interp(f, fs, vs):
    """Density vs at frequencies fs, interpolated in log-log onto f."""
    fs, vs = np.asarray(fs, dtype=float), np.asarray(vs, dtype=float)
    keep = (fs > 0) & (vs > 0)
    if keep.sum() < 2:
        raise common.SimError("a noise spectrum has fewer than two usable points")
    return np.exp(np.interp(np.log(f), np.log(fs[keep]), np.log(vs[keep])))


def spectra(parts, loop, f=GRID):
    """Output phase density (rad^2/Hz, one-sided) of every source, from measured parts.

    parts: ring_white (rad^2/s^2/Hz), ring_flicker [(c, slope)], c_vbn and c_trim (rad/s/V at
    the footer's two gates), vbn and trim (f, V/rtHz at those gates),
    detector (f, V/rtHz at VCTRL), reference_edge_s, divider_edge_s."""
    n = loop["ndiv"]
    w2 = (2 * math.pi * f) ** 2
    e2, h2 = oscillator_transfer(f, loop), reference_transfer(f, loop)
    ring_open = parts["ring_white"] / w2
    for c, slope in parts["ring_flicker"]:
        ring_open = ring_open + c * c * (1e6 / f) ** slope / w2
    vbn = log_interp(f, *parts["vbn"]) ** 2
    trim = log_interp(f, *parts["trim"]) ** 2
    det = log_interp(f, *parts["detector"]) ** 2
    det_theta = det * np.abs(1 + 1j * f / loop["pole_hz"]) ** 2 / loop["kpdg_v_per_rad"] ** 2
    return {
        "ring": ring_open * e2,
        "bias": (parts["c_vbn"] ** 2 * vbn + parts["c_trim"] ** 2 * trim) / w2 * e2,
        "reference": n * n * sampled_density(f, parts["reference_edge_s"], loop["fref"], REFERENCE_EDGES) * h2,
        "detector": n * n * det_theta * h2,
        "sigma_delta": sigma_delta_density(f, loop["fine_lsb_hz"], loop["fref"]) * e2,
        "divider": n * n * sampled_density(f, parts["divider_edge_s"], loop["fref"]) * h2,
    }


def combine(parts, loop, f=GRID):
    """Jitter by source and total (ps rms, F_LOW to F_HIGH at the output) and the spectra."""
    spec = spectra(parts, loop, f)
    f_out = loop["ndiv"] * loop["fref"]
    out = {f"{k}_ps": jitter_s(f, s, f_out) * 1e12 for k, s in spec.items()}
    out["total_ps"] = jitter_s(f, sum(spec.values()), f_out) * 1e12
    out["spectra"] = dict(spec, frequency=f)
    return out


def measure_parts(env, loop, log=None):
    """Run the simulations at env's corner; returns the parts that `spectra` needs."""
    say = log or (lambda m: None)
    if "coarse" in loop and "fine" in loop:
        coarse, fine = int(loop["coarse"]), int(loop["fine"])
        f_ring = loop.get("f_ring") or ring.simulate(env, [(coarse, fine, 0.0)], "budget_codes")[0]["f"]
    else:
        codes = ring.find_codes(env, loop["ndiv"] * loop["fref"])
        coarse, fine, f_ring = codes["coarse"], codes["fine"], codes["f"]
    vbn = ring.vbn_dc(env)
    say(f"ring at coarse {coarse}, fine {fine}: {f_ring/1e9:.4f} GHz, vbn {vbn*1e3:.1f} mV")
    r = noise.ring_noise(env, coarse, fine, vbn, f_ring)
    say(f"ring sensitivity: Kvco from the kicks on vsn {abs(r['c_vctrl'])/2/math.pi/1e9:.3f} GHz/V, "
        f"footer gate to frequency {abs(r['c_vbn'])/2/math.pi/1e9:.2f} GHz/V, "
        f"trim gate {abs(r['c_trim'])/2/math.pi/1e9:.2f} GHz/V")
    parts = {"ring_white": r["white"], "ring_flicker": r["flicker"], "c_vbn": r["c_vbn"],
             "c_trim": r["c_trim"], "vbn": noise.bias_noise(env, noise.FOOTER_GATE),
             "trim": noise.bias_noise(env, noise.TRIM_GATE), "detector": noise.detector_noise(env, loop["ndiv"]),
             "divider_edge_s": divider_edge_jitter(env.vdd, env.temp), "coarse": coarse,
             "fine": fine, "f_ring": f_ring, "kvco_isf_hz_per_v": abs(r["c_vctrl"]) / (2 * math.pi)}
    edge, vrms, slope, referred = noise.reference_noise(env)
    say(f"reference: {vrms*1e3:.2f} mV rms at ref_buf's x2 ({referred*1e3:.3f} mV at ppi), "
        f"slope {slope*1e-12*1e3:.2f} mV/ps: {edge*1e12:.3f} ps an edge")
    parts["reference_edge_s"] = edge
    return parts


def estimate(env, loop):
    """Integrated jitter by source at the output, 10 kHz to 100 MHz (an estimate).

    env: scripts/qlk/common.Env of the corner.  loop: a dict with
      K               loop gain (1/s), Kpd G 2 pi Kvco / N
      pole_hz         loop filter pole (Hz)
      ndiv            N (28 or 32)
      fref            reference frequency (Hz)
      kvco_hz_per_v   ring gain at lock (Hz/V), reported with the result
      kpdg_v_per_rad  detector and OTA gain to VCTRL (V/rad of the reference)
      fine_lsb_hz     fine bank LSB at the output frequency's codes (Hz)
      tau_s           sampling delay of the loop model (s)
    and optionally coarse, fine (the codes at N * fref; found by the ring bench's search when
    absent, about 100 s more) and f_ring (the ring's frequency at them).
    Returns {'total_ps', '<source>_ps' for ring, bias, reference, detector, sigma_delta, divider,
    'spectra': {'frequency': Hz, <source>: rad^2/Hz at the output}, 'parts': what was measured,
    'estimate': True}.  A failed simulation raises common.SimError."""
    need = ["K", "pole_hz", "ndiv", "fref", "kvco_hz_per_v", "kpdg_v_per_rad", "fine_lsb_hz", "tau_s"]
    missing = [k for k in need if k not in loop]
    if missing:
        raise ValueError(f"loop parameters missing: {', '.join(missing)}")
    parts = measure_parts(env, loop, lambda m: print(f"budget: {m}", file=sys.stderr))
    out = combine(parts, loop)
    out["parts"] = parts
    out["estimate"] = True
    return out


def typed_loop(corner, ndiv, fine_lsb_hz):
    """The typed loop at a corner; the OTA's gain is switched by N / 32 (the rows are at N = 32)."""
    t = TYPED[corner]
    kpdg = t["kpdg_v_per_rad"] * ndiv / 32
    return {"K": kpdg * 2 * math.pi * t["kvco_hz_per_v"] / ndiv, "pole_hz": t["pole_hz"], "ndiv": ndiv,
            "fref": F_REF, "kvco_hz_per_v": t["kvco_hz_per_v"], "kpdg_v_per_rad": kpdg,
            "fine_lsb_hz": fine_lsb_hz, "tau_s": TAU_S}


def measured_loop(env, ndiv, coarse, fine, fine_lsb_hz):
    """The loop from the ring and detector benches run here: Kvco on the codes (ring bench's
    VCTRL +-25 mV points), Kpd G from the detector bench's three delays near balance and the
    filter pole from its AC run (the detector bench's ideal bias mirrors)."""
    from qlk import detector
    kv = ring.simulate(env, [(coarse, fine, -ring.DV_KVCO), (coarse, fine, ring.DV_KVCO)], "budget_kvco", one_deck=True)
    kvco = (kv[1]["f"] - kv[0]["f"]) / (2 * ring.DV_KVCO)
    rad = 2 * math.pi * F_REF
    pts = [detector.run_tran(env, f"budget_kpd_{d*1e12:+.0f}ps", d, settle=6, avg=2)
           for d in detector.KPD_POINTS]
    kpdg, _ = detector.fit([d * rad for d in detector.KPD_POINTS], [p["vlf"] for p in pts])
    pole = detector.run_dc_ac(env)["pole"]
    if kvco <= 0 or kpdg <= 0:
        raise common.SimError(f"loop from the benches: Kvco {kvco:.4g} Hz/V, Kpd G {kpdg:.4g} V/rad")
    kpdg *= ndiv / 32
    return {"K": kpdg * 2 * math.pi * kvco / ndiv, "pole_hz": pole, "ndiv": ndiv, "fref": F_REF,
            "kvco_hz_per_v": kvco, "kpdg_v_per_rad": kpdg, "fine_lsb_hz": fine_lsb_hz, "tau_s": TAU_S}


def run_corner(corner, ndiv, name=None, measure=False):
    """The estimate at a corner: codes and fine LSB from a ring search here, the loop typed
    (README.md's table) or, with measure, from the ring and detector benches run here.

    Returns (env, loop, result)."""
    env = common.Env(common.dev_env(corner, name=name or f"budget_n{ndiv}"))
    found = ring.search(env, ndiv * F_REF, ring.band_table(env), tag=f"budget{ndiv}")
    lsb = (found["f0"] - found["f255"]) / 255
    if measure:
        loop = measured_loop(env, ndiv, found["coarse"], found["fine"], lsb)
    else:
        loop = typed_loop(corner, ndiv, lsb)
    loop.update(coarse=found["coarse"], fine=found["fine"], f_ring=found["known"].get(found["fine"]))
    return env, loop, estimate(env, loop)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt", choices=sorted(TYPED))
    ap.add_argument("--ndiv", type=int, default=32, choices=(28, 32))
    ap.add_argument("--measure-loop", action="store_true",
                    help="take Kvco, Kpd G and the filter pole from the ring and detector benches run here")
    a = ap.parse_args()
    try:
        env, loop, result = run_corner(a.corner, a.ndiv, measure=a.measure_loop)
    except common.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"# jitter estimate, {F_LOW/1e3:.0f} kHz to {F_HIGH/1e6:.0f} MHz at {a.ndiv * F_REF / 1e9:.1f} GHz, "
          f"corner {a.corner} ({env.process}, {env.vdd} V, {env.temp:g} C): from simulated "
          "sensitivities and device noise, not a noise simulation")
    origin = ("measured here by the ring bench (Kvco) and the detector bench (Kpd G, pole)"
              if a.measure_loop else f"typed from {TYPED_RUN}")
    print(f"# loop: Kpd G {loop['kpdg_v_per_rad']:.4g} V/rad, Kvco {loop['kvco_hz_per_v']/1e9:.4g} GHz/V, "
          f"pole {loop['pole_hz']/1e6:.2f} MHz {origin}; tau {loop['tau_s']*1e9:g} ns "
          f"typed from the architecture's loop budget; K {loop['K']:.4g} /s")
    print(f"# fine LSB {loop['fine_lsb_hz']/1e6:.3f} MHz and codes coarse {loop['coarse']}, fine {loop['fine']} "
          f"({loop['f_ring']/1e9:.4f} GHz) from the ring bench's search run here; Kvco from the "
          f"ring's kicks {result['parts']['kvco_isf_hz_per_v']/1e9:.3f} GHz/V")
    for k in SOURCES:
        common.figure(f"jitter_{k}_ps", result[f"{k}_ps"], "{:.4f}")
    common.figure("jitter_rms_ps", result["total_ps"], "{:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
