"""Whole chains of single mismatch seeds with the comparator sampling (DR-48, DR-53).

One deck a seed holds every varied cell of that seed at once, wired as in pll_analog: the
0 dBm reference through ref_ppf and the seed's I and Q ref_buf copies (the late-clock ref_buf
nominal), the seed's bias_cgm, qspd, OTA into a nominal loop_filter with VCTRL free, the seed's
cmp_sa on qspd's outputs clocked by REF_CK_LATE with az = REF_Ib, and the seed's div2_iq behind a
3-fin driver of a 500 MHz bench clock.  The bench clock's phase is the integral path: an
integrator on `up` in gears, as comparator.servo_unit's but stepping time, advanced by the
comparator's input RC.  Once its gears are done and the RC has settled, the balance is DIV_I's
pulse centre against REF_I's at qspd's inputs over whole cycles, and VCTRL's f_ref ripple gives
the spur estimate.
"""
import copy
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import common, comparator, mismatch, refpath

T = mismatch.T
F_REF = mismatch.F_REF
F_CLOCK = 2 * F_REF            # the bench clock into div2_iq
KVCO = 1.0e9                   # Hz/V, the architecture's lock value: the spur is an estimate from it
REF_RAMP = mismatch.REF_RAMP   # reference cycles of amplitude ramp
HOLD = 1                       # cycles after the ramp before the first gear: REF's pulses whole
# the servo: cycles and ps a cycle while `up` holds, then FINE_PS; reach +-43.5 ps about the
# start, which the nominal's own edges set (start_run) and every seed's total lies well inside.
# Each change of rate kicks the comparator's RC by the advance times the change (0.5 ps at the
# last), so the fine step runs FINE_SETTLE cycles before the window: with the window straight
# after gears ending at 0.2 ps, the fine step of 0.05 ps walked 0.5 ps into it (tt, seed 0)
GEARS = ((3, 8.0), (3, 4.0), (2, 2.0), (2, 1.0), (2, 0.5), (2, 0.25))
FINE_PS = 0.1                  # the integral path's finest step, 1/256 LSB, is 0.05 ps at tt, 0.18 at ss
FINE_SETTLE = 6
AVERAGE = 8                    # cycles in the window
SWING_STEPS = 4                # the integrator's swing in the window, at most, in fine steps: the
                               # window's mean then sits within 0.2 ps of where the decisions turn
PRE_CYCLES = REF_RAMP + 2      # the start run, its last whole cycle read: REF_I's centre there is
                               # 0.04 ps from where it settles (tt)
EDGE_GAIN = 60.0               # tanh(60 cos): 10-90 % edges of about 12 ps from the bench clock
SAVE_FROM = 1                  # cycles saved before the window
STEPS = (2e-12, 1.5e-12, 1e-12)  # largest time step, each next after 'timestep too small': at 2 ps a
                               # tt deck stopped on ref_buf's edge (xbi.a1, seed 2; seed 0 once its
                               # RC was held, cause not isolated); one deck's phase
                               # at 2, 1.5 and 1 ps agreed within 0.03 ps (tt, seeds 0 and 2)
OPTIONS = ".option method=trap rshunt=1e12 itl1=2000"
SAVE = ["refck", "refck_late", "rq", "divi", "vctrl", "up", "vd", "sph", "pdp", "pdn", "vmid", "xpd.vtn"]
CHAIN_CELLS = {"xppf": "ref_ppf", "xbi": "ref_buf", "xbq": "ref_buf", "xbl": "ref_buf", "xbias": "bias_cgm",
               "xpd": "qspd", "xota": "ota", "xlf": "loop_filter", "xcmp": "cmp_sa", "xdiq": "div2_iq"}
# at rest every ref_buf is a chain of inverters at their trip points, div2_iq's latches hold
# either way, and the clocked comparator's operating point does not converge from a nodeset
# (it landed with DIV_I at mid-supply, or failed): the operating point holds each of them on
# one side (.ic, released at the start), one switch of each detector pair on (REF_I, REF_Q,
# DIV_I and DIV_Q low: both paths on outn, as balanced inputs leave them), so that qspd's
# common-mode loop starts where its switching state holds it and not at a rail, the comparator
# zeroing (REF_CK_LATE low, REF_Ib high) with its latch reset, and div2_iq's slave open on the
# bench clock's high (m, mb the master's held state; s, sb the slave's copy of DIV_I)
HOLD_LOW = ("refck", "rq", "refck_late", "divi", "divq", "xdiq.m", "xdiq.s")
HOLD_HIGH = ("rib", "rqb", "rlb", "divib", "divqb", "xdiq.mb", "xdiq.sb")
NODESET = {"vbn": 0.34, "vbp": 0.36, "vbias": 0.34}


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def models(seed):
    """The cell model of each of pll_analog's instances in the seed's chain (0: all nominal)."""
    if seed == 0:
        return dict(CHAIN_CELLS)
    own = {k: f"{c}{mismatch.suffix(seed)}" for k, c in CHAIN_CELLS.items()
           if c in ("bias_cgm", "qspd", "ota", "cmp_sa", "div2_iq")}
    own["xbi"] = f"ref_buf{mismatch.suffix(seed, 1)}"
    own["xbq"] = f"ref_buf{mismatch.suffix(seed, 2)}"
    return dict(CHAIN_CELLS, **own)


def varied(text, seed):
    """The seed's varied copies: ref_buf I with seed [s, 1] and Q with [s, 2] (ref_deviations'
    draws), bias_cgm, qspd, ota, cmp_sa and div2_iq with seed s; the late ref_buf is nominal."""
    if seed == 0:
        return ""
    out = [mismatch.copies(text, c, [seed]) for c in ("bias_cgm", "qspd", "ota", "cmp_sa", "div2_iq")]
    out += [mismatch.copies(text, "ref_buf", [seed], 1), mismatch.copies(text, "ref_buf", [seed], 2)]
    return "".join(out)


def instances(parent, seed):
    """pll_analog's instance lines of the chain's cells, vss on ground, each calling the seed's
    model; SimError when an instance is missing or calls another cell."""
    cells = models(seed)
    out = {}
    for name, nodes, cell in refpath.parent_instances(parent):
        key = name.lower()
        if key not in cells:
            continue
        if cell.lower() != CHAIN_CELLS[key]:
            raise common.SimError(f"pll_analog's {name} is a {cell}, the chain expects {CHAIN_CELLS[key]}")
        out[key] = " ".join([name] + ["0" if n == "vss" else n for n in nodes] + [cells[key]])
    missing = sorted(set(cells) - set(out))
    if missing:
        raise common.SimError(f"pll_analog has no instance {', '.join(missing)}")
    return [out[k] for k in CHAIN_CELLS]


def gear_rate(t_first, gears=GEARS, fine_ps=FINE_PS):
    """The integrator's rate (RATE units, as comparator.gain) at a whole decision from t_first:
    0 before it, then each gear's ps a cycle for its cycles, then fine_ps.  The integrator's
    node is in ns (1 mV a ps)."""
    if not gears or any(c < 1 or not ps > 0 for c, ps in gears) or not fine_ps > 0:
        raise common.SimError(f"servo gears {gears!r}, fine step {fine_ps!r} ps")
    ends = np.cumsum([c for c, _ in gears]) * T + t_first
    expr = f"{fine_ps * 1e-3 / T * comparator.RATE:.6e}"
    for end, (_, ps) in reversed(list(zip(ends, gears))):
        expr = f"(time < {end:.6e} ? {ps * 1e-3 / T * comparator.RATE:.6e} : {expr})"
    return f"(time < {t_first:.6e} ? 0 : {expr})"


def servo(vdd, rate, advance):
    """The phase integrator vd (ns; down while up = 1: DIV late makes outp high) and sph, vd run
    ahead by `advance` (s, the comparator's input RC) times its slope: the bench clock's delay."""
    return ["Cint vd 0 1", "Rint vd 0 1e12",
            f"Brt rt 0 V = {rate} * tanh((v(up) - {vdd / 2:.6g}) * 100)",
            f"Bint vd 0 I = v(rt) / {comparator.RATE:g}",
            f"Bsph sph 0 V = v(vd) - {advance / comparator.RATE:.6e} * v(rt)"]


def chain_deck(env, seed, t_ref, rate, advance, t_stop, t_save, step, name, t_release=None):
    """One seed's chain; the reference delayed by t_ref, the bench clock by v(sph) ns; the
    comparator's input RC held at zero difference until t_release (None: not held)."""
    text = env.netlist_text
    vdd = env.vdd
    parent = (common.ROOT / "spice" / "pll_analog.sp").read_text()
    w = 2 * math.pi * F_REF
    t_ramp = REF_RAMP * T
    held = {**{k: 0.0 for k in HOLD_LOW}, **{k: vdd for k in HOLD_HIGH}}
    lines = [common.deck_head(env, f"wholechain: seed {seed}").rstrip(), varied(text, seed),
             refpath.LOGIC_PINS.rstrip(),
             "Vdd vdd 0 {vdd}",
             # 0 dBm available from 50 ohm, raised over REF_RAMP cycles: the coupling capacitors start at rest
             f"Bsrc src 0 V = {mismatch.VOC}*sin({w:.9e}*(time - {t_ref:.6e}))"
             f"*(time < {t_ramp:.6e} ? 0.5*(1-cos(pi*time/{t_ramp:.6e})) : 1)",
             "Rsrc src ref 50",
             "Vota ota_en 0 {vdd}", f"Vn32 n32 0 {vdd if env.ndiv == 32 else 0:g}", "Vpark park 0 0"]
    lines += instances(parent, seed)
    # the bench clock (a stimulus) through a 3-fin driver into div2_iq, as mismatch.div_unit
    lines += [f"Bck pin 0 V = {vdd / 2:.6g} * (1 - tanh({EDGE_GAIN:g} * cos({2 * math.pi * F_CLOCK:.9e}"
              f" * (time - v(sph) * 1e-9))))",
              "Ndp d16 pin vdd vdd pmos_lvt nfin=3", "Ndn d16 pin 0 0 nmos_lvt nfin=3"]
    lines += servo(vdd, rate, advance)
    if t_release is not None:
        # while the reference ramps, the detector's output is tens of mV off and charged the
        # comparator's input RC (30 mV at ss, seed 0), which then misled the first gears for a
        # few of its time constants: a bench switch holds vf and vfm together until the gears
        # start, so that the RC starts at the comparator's balance and heads to the detector's
        lines += [f"Vrel rel 0 PWL(0 {vdd:g} {t_release:.6e} {vdd:g} {t_release + 20e-12:.6e} 0)",
                  "Szero xcmp.vf xcmp.vfm rel 0 qlk_zero", f".model qlk_zero sw(vt={vdd / 2:g} ron=1k roff=1e15)"]
    # the logic's pins where the loop has them: clocks on REF_CK and REF_CK_LATE, data on DIV_I,
    # DIV_Q (div2_iq's dummies give their complements the same) and up
    lines += ["XPck vdd 0 refck qlk_clock_pin", "XPcl vdd 0 refck_late qlk_clock_pin",
              "XPdi vdd 0 divi qlk_data_pin", "XPdq vdd 0 divq qlk_data_pin", "XPup vdd 0 up qlk_data_pin"]
    lines += [mismatch.card(".nodeset", dict(NODESET, vmid=vdd / 2)), mismatch.card(".ic", held),
              comparator.latch_reset(["xcmp"], vdd), OPTIONS]
    ctl = ["set wr_singlescale", "save " + " ".join(f"v({n})" for n in SAVE),
           f"tran {step:g} {t_stop:.6e} {t_save:.6e} {step:g}", common.END_MARK,
           f"wrdata {name}.dat " + " ".join(f"v({n})" for n in SAVE)]
    return "\n".join(lines + [".control"] + ctl + ["rusage", ".endc", ".end", ""])


def run_steps(make, folder, name, tstop):
    """make(step) at each of STEPS until one reaches its end; 'timestep too small' moves on."""
    return common.run_at_steps(make, STEPS, folder, name, tstop=tstop)


def crossings(t, y, level, rising):
    """Times (linear between points) where y crosses level upward (rising) or downward."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.size < 2 or not np.all(np.isfinite(y)) or not np.all(np.diff(t) > 0):
        raise common.SimError("a waveform that is short, not finite, or not rising in time")
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * a[idx] / (a[idx] - b[idx])


def centres(rises, falls, t0, t1):
    """Pulse centres (mean of rise and fall) of every pulse that rises in [t0, t1): each rise
    must have its fall before the next rise; SimError on a missing or out-of-order edge."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    out = []
    for k, r in enumerate(rises):
        if not t0 <= r < t1:
            continue
        nxt = rises[k + 1] if k + 1 < len(rises) else math.inf
        f = falls[(falls > r) & (falls < nxt)]
        if len(f) != 1:
            raise common.SimError(f"the pulse rising at {r * 1e9:.4f} ns has {len(f)} falls before the next rise")
        prev = rises[k - 1] if k else -math.inf
        if len(falls[(falls > prev) & (falls < r)]) != 1 and k:
            raise common.SimError(f"no single fall between the rises at {prev * 1e9:.4f} and {r * 1e9:.4f} ns")
        out.append((r + f[0]) / 2)
    if not out:
        raise common.SimError(f"no pulse rises in [{t0 * 1e9:.3f}, {t1 * 1e9:.3f}) ns")
    return np.array(out)


def centre_phase(ref, div, t0, t1, period=T):
    """DIV_I's pulse centre against REF_I's (s, DIV late positive), the mean over the REF pulses
    that rise in [t0, t1) of each one's nearest DIV pulse; ref and div are (rises, falls).  The
    ideal detector balances with the centres aligned, so this is the static phase error.
    Returns (mean, per-cycle array, REF widths, DIV widths)."""
    rc = centres(*ref, t0, t1)
    dc = centres(*div, t0 - period / 2, t1 + period / 2)
    if len(dc) < len(rc):
        raise common.SimError(f"{len(rc)} REF pulses against {len(dc)} DIV pulses")
    diff = []
    for c in rc:
        d = dc[np.argmin(np.abs(dc - c))] - c
        if abs(d) >= period / 4:
            raise common.SimError(f"DIV_I's nearest pulse {d * 1e12:+.1f} ps from REF_I's at {c * 1e9:.3f} ns: "
                                  "not near the balance")
        diff.append(d)
    diff = np.array(diff)
    return float(np.mean(diff)), diff, widths(*ref, t0, t1), widths(*div, t0, t1)


def widths(rises, falls, t0, t1):
    """Widths (s) of the pulses rising in [t0, t1)."""
    c = centres(rises, falls, t0, t1)
    r = np.sort(np.asarray(rises, float))
    r = r[(r >= t0) & (r < t1)]
    return 2 * (c - r)


def fourier_peak(t, y, f, t0, t1):
    """Peak amplitude of y's component at f over [t0, t1] (whole periods of f), trapezoids on
    the points the run gave, the ends interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    n = (t1 - t0) * f
    if not t1 > t0 or abs(n - round(n)) > 1e-6 or round(n) < 1:
        raise common.SimError(f"[{t0:.4g}, {t1:.4g}] s is not a whole number of periods of {f:.4g} Hz")
    if t.size < 8 or t[0] > t0 or t[-1] < t1 or not np.all(np.isfinite(y)) or not np.all(np.diff(t) > 0):
        raise common.SimError("the waveform does not cover the window, or is garbled")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    z = yy * np.exp(-2j * math.pi * f * tt)
    a = np.sum((z[1:] + z[:-1]) / 2 * np.diff(tt)) * 2 / (t1 - t0)
    return float(abs(a))


def spur_dbc(dv, f_m=F_REF, kvco=KVCO):
    """The spur (dBc) a peak ripple dv (V) at f_m makes on a VCO of gain kvco (Hz/V):
    20 log10(Kvco dV / (2 f_m)), the narrow-band FM sideband."""
    if not dv > 0 or not f_m > 0 or not kvco > 0:
        raise common.SimError(f"spur of a ripple {dv!r} V at {f_m!r} Hz, Kvco {kvco!r} Hz/V")
    return 20 * math.log10(kvco * dv / (2 * f_m))


def settled(decisions, vd, fine_ps=FINE_PS, steps=SWING_STEPS):
    """The servo's swing (ps, the integrator's max - min over the window), or SimError when its
    decisions in the window are of one sign only or it swings wider than `steps` fine steps.
    decisions: 1 (up) or 0 per cycle; vd: the integrator's values (ns) in the window."""
    d = np.asarray(decisions)
    v = np.asarray(vd, float)
    if d.size < 2 or v.size < 2 or not np.all(np.isfinite(v)) or not np.all((d == 0) | (d == 1)):
        raise common.SimError("the servo's record in the window is short or garbled")
    if d.min() == d.max():
        raise common.SimError(f"the comparator decided {'up' if d[0] else 'down'} in all {d.size} cycles of the "
                              "window: the servo did not reach the balance")
    swing = float(v.max() - v.min()) * 1e3
    if swing > steps * fine_ps * (1 + 1e-9):
        raise common.SimError(f"the servo swings {swing:.3f} ps in the window, more than {steps} fine steps "
                              f"of {fine_ps} ps: not a limit cycle about one balance")
    return swing


def decisions(t, up, times, vdd):
    """up sampled at the given times: 1 above 0.9 vdd, 0 below 0.1 vdd; SimError between."""
    v = np.interp(times, t, up)
    if np.any((v > 0.1 * vdd) & (v < 0.9 * vdd)):
        raise common.SimError(f"up between the rails where the decisions are read: {np.round(v, 3)}")
    return (v > vdd / 2).astype(int)


def read(path):
    """The saved vectors of a chain: {name: array} with 'time'."""
    rows = common.read_table(path, 1 + len(SAVE), least=100)
    return {"time": rows[:, 0], **{n: rows[:, k + 1] for k, n in enumerate(SAVE)}}


def cpu(folder, name):
    """The CPU (user + system, s) of the last run of `name` in the folder's ledger."""
    got = None
    p = Path(folder) / common.LEDGER
    for line in p.read_text().splitlines() if p.exists() else []:
        w = line.split("\t")
        if len(w) == 5 and w[1] == name:
            got = float(w[2]) + float(w[3])
    if got is None:
        raise common.SimError(f"no ledger line for {name} in {folder}")
    return got


def _sub(env, folder):
    e = copy.copy(env)
    e.dir = Path(env.dir) / folder
    e.dir.mkdir(parents=True, exist_ok=True)
    return e


def start_run(env, folder):
    """The nominal chain, servo held and reference undelayed, for PRE_CYCLES: REF_I's pulse
    centre, DIV_I's nearest pulse centre and REF_CK_LATE's rise in its last whole cycle (s,
    modulo T)."""
    t_stop = PRE_CYCLES * T
    name = "start"
    run_steps(lambda step: chain_deck(env, 0, 0.0, "0", 0.0, t_stop, 0.0, step, name), folder, name, t_stop)
    w = read(Path(folder) / f"{name}.dat")
    t, mid = w["time"], env.vdd / 2
    t0, t1 = t_stop - 1.5 * T, t_stop - 0.5 * T
    ref = (crossings(t, w["refck"], mid, True), crossings(t, w["refck"], mid, False))
    div = (crossings(t, w["divi"], mid, True), crossings(t, w["divi"], mid, False))
    c_ref = centres(*ref, t0, t1)[0]
    c_div = centres(*div, t0 - T / 2, t1 + T / 2)
    c_div = c_div[np.argmin(np.abs(c_div - c_ref))]
    ck = crossings(t, w["refck_late"], mid, True)
    ck = ck[(ck >= t0) & (ck < t1)]
    if len(ck) != 1:
        raise common.SimError(f"start run: {len(ck)} REF_CK_LATE rises in its last cycle")
    return c_ref % T, c_div % T, ck[0] % T


def plan(env, pole, c_ref, c_div, t_ck):
    """Times of one chain: reference delay, first gear, window, stop."""
    t_ref = (c_div - c_ref) % T
    settle = comparator.settle_cycles(pole, comparator.SETTLE_TAUS)
    # REF_CK_LATE's rises with the reference delayed; the gears change T/4 after one, between the
    # decision and az (comparator.T_GEAR)
    ck0 = (t_ck + t_ref) % T
    first = ck0 + (REF_RAMP + HOLD) * T + comparator.T_GEAR
    t0 = first + max(sum(c for c, _ in GEARS) + FINE_SETTLE, settle) * T
    return {"t_ref": t_ref, "first": first, "t0": t0, "t1": t0 + AVERAGE * T, "ck0": ck0, "settle": settle}


def measure(w, p, vdd):
    """The chain's figures from its saved vectors and its plan."""
    t = w["time"]
    t0, t1 = p["t0"], p["t1"]
    mid = vdd / 2
    edges = {n: (crossings(t, w[n], mid, True), crossings(t, w[n], mid, False)) for n in ("refck", "rq", "divi")}
    phase, cycles, ref_w, div_w = centre_phase(edges["refck"], edges["divi"], t0, t1)
    # decisions read where the gears change, a quarter cycle after each REF_CK_LATE rise
    k0 = math.ceil((t0 - p["first"]) / T - 1e-9)
    dec = decisions(t, w["up"], p["first"] + T * np.arange(k0, k0 + AVERAGE), vdd)
    inside = (t >= t0) & (t <= t1)
    swing = settled(dec, w["vd"][inside])
    ripple = fourier_peak(t, w["vctrl"], F_REF, t0, t1)
    cm = (w["pdp"] + w["pdn"]) / 2 - w["vmid"]
    return {"phase_ps": phase * 1e12, "vctrl_fref_mv": ripple * 1e3, "spur_fref_dbc": spur_dbc(ripple),
            "phase_spread_ps": float(np.ptp(cycles)) * 1e12, "swing_ps": swing, "ups": int(dec.sum()),
            "decisions": int(dec.size), "servo_ps": float(np.mean(w["vd"][inside])) * 1e3,
            "vctrl_mv": float(np.mean(w["vctrl"][inside])) * 1e3,
            "vctrl_2fref_mv": fourier_peak(t, w["vctrl"], 2 * F_REF, t0, t1) * 1e3,
            "detector_fref_mv": fourier_peak(t, w["pdp"] - w["pdn"], F_REF, t0, t1) * 1e3,
            "detector_cm_fref_mv": fourier_peak(t, cm, F_REF, t0, t1) * 1e3,
            "ref_width_ps": float(np.mean(ref_w)) * 1e12,
            "refq_width_ps": float(np.mean(widths(*edges["rq"], t0, t1))) * 1e12,
            "div_width_ps": float(np.mean(div_w)) * 1e12, "cm_mv": float(np.mean(cm[inside])) * 1e3,
            "vtn_drift_mv": float(np.interp(t1, t, w["xpd.vtn"]) - np.interp(t0, t, w["xpd.vtn"])) * 1e3}


def run(env, seeds):
    """{seed: figures} of each seed's whole chain (0: every cell nominal), the chains side by side."""
    seeds = list(seeds)
    if not seeds or len(set(seeds)) != len(seeds) or any(int(s) != s or s < 0 for s in seeds):
        raise common.SimError(f"seeds {seeds!r}")
    folder = Path(env.dir) / "wholechain"
    folder.mkdir(parents=True, exist_ok=True)
    pole, _ = comparator.pole_loss(_sub(env, "wholechain/cmp"))
    c_ref, c_div, t_ck = start_run(env, folder)
    p = plan(env, pole, c_ref, c_div, t_ck)
    rate = gear_rate(p["first"])
    advance = comparator.tau(pole)
    t_stop = p["t1"] + T / 2          # the last pulses of REF_I, DIV_I and REF_Q end inside
    t_save = max(0.0, p["t0"] - SAVE_FROM * T)
    log("wholechain: each seed's ref_buf I and Q, bias_cgm, qspd, ota, cmp_sa and div2_iq varied; ref_ppf, "
        "loop_filter and the late-clock ref_buf nominal; the bench clock ideal")
    log(f"wholechain: reference delayed {p['t_ref'] * 1e12:.1f} ps, first gear at {p['first'] * 1e9:.3f} ns, "
        f"window {p['t0'] * 1e9:.3f} to {p['t1'] * 1e9:.3f} ns ({AVERAGE} cycles, RC settle {p['settle']} cycles), "
        f"advance {advance * 1e9:.2f} ns")

    def one(s):
        name = f"seed{s}"
        _, step = run_steps(lambda st: chain_deck(env, s, p["t_ref"], rate, advance, t_stop, t_save, st, name,
                                                  p["first"] - T / 2), folder, name, t_stop)
        got = measure(read(folder / f"{name}.dat"), p, env.vdd)
        got["cpu_s"] = cpu(folder, name)
        got["step_ps"] = step * 1e12
        return got

    out = dict(zip(seeds, common.side_by_side([lambda s=s: one(s) for s in seeds])))
    for s, g in out.items():
        log(f"wholechain seed {s:2d}: phase {g['phase_ps']:+.3f} ps (cycles spread {g['phase_spread_ps']:.3f} ps), "
            f"servo swing {g['swing_ps']:.3f} ps, {g['ups']} up of {g['decisions']}; VCTRL {g['vctrl_mv']:.2f} mV, "
            f"f_ref ripple {g['vctrl_fref_mv']:.4f} mV peak, spur {g['spur_fref_dbc']:.1f} dBc (estimate at Kvco "
            f"{KVCO / 1e9:g} GHz/V), 2 f_ref {g['vctrl_2fref_mv']:.4f} mV; detector f_ref {g['detector_fref_mv']:.3f} mV; "
            f"REF_I width {g['ref_width_ps']:.1f} ps, REF_Q {g['refq_width_ps']:.1f} ps, DIV_I {g['div_width_ps']:.1f} ps; common mode {g['cm_mv']:+.2f} mV, "
            f"vtn drift {g['vtn_drift_mv']:+.3f} mV over the window; {g['cpu_s']:.0f} s CPU at {g['step_ps']:g} ps")
    return out
