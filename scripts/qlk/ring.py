import math
import re
import sys
import threading
from pathlib import Path

import numpy as np

from . import common

ROOT = common.ROOT
TARGETS = {"7g0": 7.0e9, "8g0": 8.0e9}
SETTLE = 40          # cycles before the count: out_buf's duty loop moves the ring by 0.4 to 0.5 % in its first 16 cycles, < 0.03 % after 40
COUNT = 10           # cycles counted
DV_KVCO = 0.025      # VCTRL step either side of VMID for Kvco
T_START = 0.25e-9    # en rises at 20 ps; the ring's first cycles
FINE_LO, FINE_HI = 72, 183   # re-centring window of the logic (qlk_band)
RECENTRES = 2                # re-centring moves the logic allows a search


def vref_lf(vdd, rp=1.0, rn=1.0):
    """VREF_LF, the loop filter's zero-current voltage: its divider's vdd * Rn / (Rp + Rn), with
    equal resistors vdd / 2.  The ring bench holds VCTRL there and measures Kvco around it."""
    if rp <= 0 or rn <= 0 or vdd <= 0:
        raise ValueError(f"vref_lf: vdd {vdd}, Rp {rp}, Rn {rn} must be positive")
    return vdd * rn / (rp + rn)


def log(*a):
    print(*a, file=sys.stderr)


def _lines(i, coarse, fine, vctrl, vbn, sep_supply=False):
    """One loaded vco instance (or, for power, its leaves on two supplies)."""
    ts = " ".join(f"t{i}_{k}" for k in range(15))
    fs = " ".join(f"f{i}_{k}" for k in range(8))
    L = [f"* instance {i}: coarse {coarse}, fine {fine}, vctrl {vctrl}",
         f"Vbn{i} vbn{i} 0 {vbn:.6f}",                # bias_cgm's settled vbn (vbn_dc)
         f"Vc{i} vc{i} 0 {vctrl}", f"Ven{i} en{i} 0 pwl(0 0 20p {{vdd}})"]
    if sep_supply:
        L += [f"xr{i} vddr 0 vc{i} vbn{i} en{i} o0_{i} o1_{i} o2_{i} ring_core",
              f"xcb{i} vddr 0 o0_{i} o1_{i} o2_{i} {ts} capbank_coarse",
              f"xfb{i} vddr 0 o0_{i} o1_{i} o2_{i} {fs} capbank_fine",
              f"xob{i} vddb 0 o0_{i} o1_{i} o2_{i} co{i} dk{i} out_buf",
              f"xd{i} vddb 0 dk{i} vddb dq{i} div2_tspc"]
    else:
        L += [f"xv{i} vdd 0 vc{i} vbn{i} en{i} {ts} {fs} co{i} dk{i} vco",
              f"xd{i} vdd 0 dk{i} vdd dq{i} div2_tspc"]
    L += [f"Cs{i} co{i} 0 {{20f*cscale}}",         # the ADC's sampler on clk_out
          f"Cq{i} dq{i} 0 1.5f"]                    # div78_tspc's clock input (~30 fins of gate)
    for k in range(15):
        L.append(f"Vt{i}_{k} t{i}_{k} 0 {{{'vdd' if k < coarse else '0'}}}")
    for k in range(8):
        L.append(f"Vf{i}_{k} f{i}_{k} 0 {{{'vdd' if (fine >> k) & 1 else '0'}}}")
    return L


# ring_core's inner bias nodes: the footer's filter and its two V-to-I loops
BIAS_NODES = ("vd", "ta", "la", "xa", "ga", "nd", "vfix", "tb", "lb", "xb", "gb", "nt")


def ring_path(i, sep_supply=False):
    """Hierarchical name of ring_core in instance i of the bench."""
    return f"xr{i}" if sep_supply else f"xv{i}.xring"


_levels = {}
_lock = threading.RLock()        # the caches below, filled by one thread at a time


def bias_levels(env, temp=None, dv=0.0):
    """ring_core's inner bias nodes (V) at its operating point, parked (en low) with VCTRL at
    VREF_LF + dv: a deck that starts the ring with uic presets them, else its footer's filter
    (tau 80 ns at tt) and the loops' capacitors start at 0 V."""
    key = (str(env.header), str(env.netlist), temp, round(dv, 6))
    with _lock:
        if key not in _levels:
            vb = vbn_dc(env, temp)
            d = ["* ring bench: ring_core's bias levels", f".include {env.header}"]
            if temp is not None:
                d.append(f".temp {temp}")
            d += [f".include {env.netlist}", "Vdd vdd 0 {vdd}", f"Vbn vbn 0 {vb:.6f}",
                  f"Vc vc 0 {vref_lf(env.vdd) + dv:.6f}", "xr vdd 0 vc vbn 0 o0 o1 o2 ring_core",
                  ".tran 1p 10p"]
            d += [f".meas tran {n}0 find v(xr.{n}) at=5p" for n in BIAS_NODES] + [".end"]
            m = common.parse_meas(common.run_ngspice("\n".join(d) + "\n", env.dir, f"ring_levels{dv*1e3:+.0f}"))
            _levels[key] = dict(zip(BIAS_NODES, common.need(m, *(f"{n}0" for n in BIAS_NODES))))
        return dict(_levels[key])


TO_VDD = ("ga", "gb")     # PMOS gates held to vdd by their capacitors


def presets(env, path, temp=None, dv=0.0, vdd_at_start=None):
    """.ic entries for the bias nodes of the ring_core instance at `path` (e.g. xpll.xvco.xring).

    uic sets a capacitor from the .ic values of its two nodes, taking 0 V for a node not listed:
    a deck whose supply starts at 0 V (a ramp) passes vdd_at_start=0, and the gates that are
    decoupled to vdd are then preset across their capacitors; a deck on a steady supply lists
    its supply node at vdd in the same .ic line."""
    lv = bias_levels(env, temp, dv)
    shift = 0.0 if vdd_at_start is None else env.vdd - vdd_at_start
    return [f"v({path}.{n})={v - (shift if n in TO_VDD else 0.0):.6f}" for n, v in lv.items()]


_vbn_dc = {}


def vbn_dc(env, temp=None):
    """vbn of bias_cgm (from $SIGNOFF_NETLIST) at this corner and temperature: its operating point
    at full supply, started near the running state as the bias_start bench does.  A run whose vbn
    is not a running bias (below 0.2 V) stops.

    The ring runs on this level, not on an ideal 10 uA, because the bias's own spread with R and
    temperature moves the ring (a vbn off by 1 mV moves it by about 1 %).  vbn feeds only gates,
    so a source at that level loads nothing that the bias would see."""
    key = (str(env.header), temp)
    with _lock:
        if key not in _vbn_dc:
            d = ["* ring bench: bias_cgm's vbn", f".include {env.header}"]
            if temp is not None:
                d.append(f".temp {temp}")
            d += [f".include {env.netlist}", "Vdd vdd 0 {vdd}", "xb vdd 0 vdd vbn vbp vbias vmid bias_cgm",
                  ".nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35",
                  ".tran 1p 10p", ".meas tran vbn0 find v(vbn) at=5p", ".end"]   # from the op point
            m = common.parse_meas(common.run_ngspice("\n".join(d) + "\n", env.dir, "ring_vbn"))
            vbn = common.need(m, "vbn0")[0]
            if vbn < 0.2:
                raise common.SimError(f"ring_vbn: bias_cgm's vbn is {vbn:.4f} V: the bias is not running")
            _vbn_dc[key] = vbn
        return _vbn_dc[key]


def grid(env, points):
    """Time step of a run of these points, which its fastest sets."""
    fmax = max(_guess(env, c, f)[1] for c, f, _ in points)
    step = min(2.5e-12, 1 / (45 * fmax))          # >= 45 steps a cycle (trap)
    return round(step * 1e15) * 1e-15              # whole fs, and tstop a whole number of steps


def simulate(env, points, tag, temp=None, power=False, _longer=None, one_deck=False, sized=None):
    """Frequency (and duty) of each point = (coarse, fine, dvctrl).

    Each point runs in a deck of its own, side by side with the others (common.side_by_side):
    one ring in a deck takes far fewer time steps than several, whose edges all cut the shared
    step.  The points of one call keep the step that the fastest of them sets; each deck runs as
    long as its own slowest point needs (run_length), since a run up to any time does not depend
    on where it stops.  one_deck: all points in one deck, for points whose difference is the
    figure (Kvco, the carries): on one time grid the grid's error cancels in the difference.
    sized: the step of grid() for another set of points, so that a point runs on the step it
    would have had among them.
    Returns a list of dicts with f, duty (and, with power=True, ring and buffer power in W).
    """
    points = list(points)
    step = sized or grid(env, points)
    vb = vbn_dc(env, temp)
    for p in points:
        presets(env, ring_path(0, power), temp, p[2])   # bias levels before the runs share them
    if one_deck or len(points) == 1:
        decks = [(f"ring_{tag}", points)]
    else:
        decks = [(f"ring_{tag}_{i}", [p]) for i, p in enumerate(points)]
    # lengths before the runs: a deck must not follow the counts of those beside it
    sized_decks = [(n, pts, run_length(env, pts, temp) * (_longer or 1.0)) for n, pts in decks]
    runs = common.side_by_side([lambda n=n, pts=pts, t=t: _deck(env, pts, n, temp, power, vb, step, t, bool(_longer))
                                for n, pts, t in sized_decks])
    out = [r for rs in runs for r in rs]
    with _lock:
        for p, r in zip(points, out):
            _seen[(env.corner, temp, p[0], p[1])] = r["f"]
    return out


def _deck(env, points, name, temp, power, vb, step, length, longer):
    """One deck of the loaded vco at each point, its run and count; once more twice as long
    when a count does not fit."""
    tstop = math.ceil(length / step) * step        # a last step cut short can abort the run
    vdd = env.vdd
    title = (f"coarse {points[0][0]}, fine {points[0][1]}, dvctrl {points[0][2]:+.3f}"
             if len(points) == 1 else f"{len(points)} instances")
    d = [f"* ring bench: loaded vco, {name[5:]}: {title}", f".include {env.header}"]
    if temp is not None:
        d.append(f".temp {temp}")                  # after the header's: the other temperature end
    d += [f".include {env.netlist}"]
    if not power:
        d.append(f".include {ROOT / 'spice' / 'vco.sp'}")
    d += ["Vdd vdd 0 {vdd}"]
    if power:
        d += ["Vddr vddr 0 {vdd}", "Vddb vddb 0 {vdd}"]
    ic = [f"v(vdd)={vdd}"] + ([f"v(vddr)={vdd}", f"v(vddb)={vdd}"] if power else [])
    for i, (c, f, dv) in enumerate(points):
        d += _lines(i, c, f, f"{vref_lf(vdd) + dv:.6f}", vb, sep_supply=power)
        # start from the standby state the ring parks in (out0 = 1, out1 = 0, out2 = 1)
        n = (lambda x: f"o{x}_{i}") if power else (lambda x: f"xv{i}.out{x}")
        ic += [f"v({n(0)})={vdd}", f"v({n(1)})=0", f"v({n(2)})={vdd}"]
        ic += presets(env, ring_path(i, power), temp, dv)
    d += [".ic " + " ".join(ic), ".option method=trap",
          f".tran {step:.3e} {tstop:.4e} 0 {step:.3e} uic", ".control", "set wr_singlescale",
          "set wr_vecnames", "run", common.END_MARK]
    k = len(points)
    vecs = [f"v(co{i})" for i in range(k)] + [f"v({ring_path(i, power)}.vsn)" for i in range(k)]
    if power:
        vecs += ["i(Vddr)", "i(Vddb)"]
    d += [f"wrdata {name}.dat " + " ".join(vecs), ".endc", ".end"]
    common.run_ngspice("\n".join(d) + "\n", env.dir, name, tstop=tstop)
    data = np.loadtxt(env.dir / f"{name}.dat", skiprows=1, ndmin=2)
    t = data[:, 0]
    out = []
    # counted as the logic counts: rising crossings of vdd/2 after SETTLE cycles
    for i in range(k):
        up, down = _crossings(t, data[:, 1 + i], vdd / 2)
        if len(up) < SETTLE + COUNT + 1:
            if longer:
                raise common.SimError(f"{name}: instance {i} {points[i]}: {len(up)} rising crossings of "
                                      f"clk_out in {tstop*1e9:.2f} ns, {SETTLE + COUNT + 1} needed")
            log(f"ring: {name[5:]}: the count did not fit in {tstop*1e9:.2f} ns; once more, twice as long")
            return _deck(env, points, name, temp, power, vb, step, 2 * length, True)
        a, b = up[SETTLE], up[SETTLE + COUNT]
        h = down[down > a][0]
        fr = COUNT / (b - a)
        r = {"f": fr, "duty": (h - a) * fr}
        # 10-90 % edges of clk_out over the counted cycles
        up10, dn10 = _crossings(t, data[:, 1 + i], 0.1 * vdd)
        up90, dn90 = _crossings(t, data[:, 1 + i], 0.9 * vdd)
        rise = [e - up10[up10 < e][-1] for e in up90 if a <= e <= b and (up10 < e).any()]
        fall = [e - dn90[dn90 < e][-1] for e in dn10 if a <= e <= b and (dn90 < e).any()]
        if rise and fall:
            r["rise"], r["fall"] = float(np.mean(rise)), float(np.mean(fall))
        sel = (t >= a) & (t <= b)
        r["vsn"], r["vsn_ripple"] = ripple(t[sel], data[sel, 1 + k + i], fr)
        if power:
            span = t[sel][-1] - t[sel][0]
            r["p_ring"] = -np.trapezoid(data[sel, 1 + 2 * k], t[sel]) / span * vdd
            r["p_buf"] = -np.trapezoid(data[sel, 2 + 2 * k], t[sel]) / span * vdd
        out.append(r)
    return out


def ripple(t, v, f):
    """Mean and ripple of a node over whole cycles of frequency f: the ripple is the largest
    peak-to-peak within one cycle, so that a slow drift across the record does not count."""
    if len(t) < 2 or f <= 0 or t[-1] - t[0] < 1 / f:
        raise common.SimError(f"ripple: a record of {len(t)} points over {t[-1] - t[0] if len(t) else 0:.3e} s "
                              f"holds no whole cycle of {f:.4e} Hz")
    mean = np.trapezoid(v, t) / (t[-1] - t[0])
    k = np.floor((t - t[0]) * f).astype(int)
    whole = k < int(np.floor((t[-1] - t[0]) * f + 1e-9))
    pp = [np.ptp(v[(k == j) & whole]) for j in np.unique(k[whole])]
    return float(mean), float(max(pp))


def _crossings(t, v, level):
    """Rising and falling crossing times of `level`, linearly interpolated."""
    s = v - level
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    j = np.where((s[:-1] >= 0) & (s[1:] < 0))[0]
    up = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    dn = t[j] - s[j] * (t[j + 1] - t[j]) / (s[j + 1] - s[j])
    return up, dn


_seen = {}
_view = threading.local()        # a thread's frozen copy of _seen, set by together()


def together(calls):
    """The results of calls (functions of no argument that run this bench's simulations), run
    side by side.  Each call takes its runs' steps and lengths from the frequencies measured
    before all of them, never from another call's runs, so its results do not depend on which
    call finishes first."""
    with _lock:
        snapshot = dict(_seen)

    def frozen(call):
        before, _view.seen = getattr(_view, "seen", None), snapshot
        try:
            return call()
        finally:
            _view.seen = before

    calls = list(calls)
    return common.side_by_side([lambda c=c: frozen(c) for c in calls], limit=max(1, len(calls)))


PROCESS_SPEED = {"tt": 1.0, "ss": 0.62, "ff": 1.55}   # bounds on the ring at fixed codes (measured 0.70 and 1.47 of tt); they set the runs' step


def _guess(env, coarse, fine):
    """Bounds (low, high) on f, for the run's step: from a run of this corner at
    these codes if there was one, else from the tt curve scaled by the process."""
    seen = getattr(_view, "seen", None)
    with _lock:
        for (cn, _t, c, f), fr in (_seen if seen is None else seen).items():
            if cn == env.corner and c == coarse and f == fine:
                return 0.95 * fr, 1.05 * fr
    f = 11.4e9 / 1.0675 ** coarse / (1 + 0.19 * 1.0675 ** (coarse - 15) * (fine - 128) / 255)
    f *= PROCESS_SPEED.get(env.process, 1.0)
    return 0.8 * f, 1.2 * f


# the ring at fine 128 over the tt curve at every point of the ee4cc72 run: tt 1.00 to 1.01,
# ss 0.690 to 0.699, ff 1.46 to 1.50; they set the runs' length only, never their step
RUN_SPEED = {"tt": 1.0, "ss": 0.69, "ff": 1.46}


def _curve(coarse, fine):
    """f of the tt ring at these codes: the fine bank adds the same period on every band, so its
    share of the period grows toward the fast bands (+34 / -20 % from fine 128 to the ends on band 0,
    +11 / -9 % on band 15; the ring of ee4cc72 at ss: +36 / -17 % and +12 / -8 %)."""
    return 11.4e9 / 1.0675 ** coarse / (1 + 0.19 * 1.0675 ** (15 - coarse) * (fine - 128) / 255)


def reach(env, coarse, fine, temp=None):
    """A low bound on f at these codes for the run's length: the curve scaled through the nearest
    run of this corner (the same codes, else the same band, else the nearest band, each first at
    this temperature), with a margin that widens as that run lies further off; the process's
    speed alone before any run."""
    seen = getattr(_view, "seen", None)
    with _lock:
        runs = [(k, fr) for k, fr in (_seen if seen is None else seen).items() if k[0] == env.corner]
    if runs:
        (_, t, c, f), fr = min(runs, key=lambda r: (r[0][2:] != (coarse, fine), r[0][1] != temp,
                                                   abs(r[0][2] - coarse), abs(r[0][3] - fine)))
        if (c, f) == (coarse, fine):
            margin = 0.95           # a VCTRL step of the model's table moves f by up to 2 %, 100 C by 1.5 %
        elif t != temp:
            margin = 0.88
        elif c == coarse:
            margin = 0.92
        else:
            margin = 0.90
        return margin * fr * _curve(coarse, fine) / _curve(c, f)
    if env.process not in RUN_SPEED:
        return _guess(env, coarse, fine)[0]
    return 0.85 * RUN_SPEED[env.process] * _curve(coarse, fine)


# clk_out's first edges lag at fast codes: in the ee4cc72 run the 51st rising edge came after
# 50 periods and at most 0.15 ns below 7.9 GHz, 0.36 ns up to 9.2 GHz, 1.52 ns above (ss, 0 C,
# band 0, fine 0 at 10.9 GHz); (f above, time allowed)
LATE_START = ((9.0e9, 1.8e-9), (7.0e9, 0.4e-9))


def run_length(env, points, temp=None):
    """Length of a run of these points: SETTLE + COUNT cycles and a margin of each, and the late
    start of a fast one."""
    def one(f):
        late = next((t for above, t in LATE_START if f > above), 0.0)
        return T_START + late + (SETTLE + COUNT + 2) / f
    return max(one(reach(env, c, k, temp)) for c, k, _ in points)


_tables = {}
_table_lock = threading.Lock()


BAND_GROUPS = (range(0, 8), range(8, 16))


def band_table(env, temp=None):
    """f at fine 128 for all 16 bands (the fast and the slow half each on the step of its
    fastest band); kept for this process."""
    key = (str(env.header), str(env.netlist), temp)
    with _table_lock:
        if key not in _tables:
            res = together([lambda g=g: simulate(env, [(c, 128, 0.0) for c in g], f"bands{g[0]}", temp)
                            for g in BAND_GROUPS])
            _tables[key] = {c: r["f"] for g, rs in zip(BAND_GROUPS, res) for c, r in zip(g, rs)}
        return dict(_tables[key])


def bands_near(env, targets, temp=None):
    """f at fine 128 on the bands that the search for each target reads, not all 16: the
    slowest band that reaches it and the next slower one, walked to from the tt curve's guess.
    Returns (table, band): band(c) runs one more band on demand (a re-centring move off the
    table).  Each band runs on the step of its half of band_table(), so it counts the same f
    as there.  The walk takes f to fall with the code, as every coarse step of the
    corner's own run does (coarse_step_min_pct)."""
    with _lock:
        grids = {c: grid(env, [(k, 128, 0.0) for k in g]) for g in BAND_GROUPS for c in g}
    table, lock = {}, threading.Lock()

    def run(bands):
        new = sorted(set(bands) - set(table))
        fs = together([lambda c=c: simulate(env, [(c, 128, 0.0)], f"bands_{c}", temp, sized=grids[c])[0]["f"]
                       for c in new])
        table.update(zip(new, fs))

    def band(c):
        with lock:
            if c not in table:
                run([c])
            return table[c]

    def model(c):
        lo, hi = _guess(env, c, 128)
        return (lo + hi) / 2

    at = {ft: next((c for c in range(15, -1, -1) if model(c) >= ft), 0) for ft in targets}

    def wanted(ft):
        """The next band to run for ft, None once its band is bracketed."""
        c = at[ft]
        while True:
            if c not in table:
                return c
            if table[c] < ft:
                if c == 0:
                    return None
                c -= 1
            elif c == 15:
                return None
            elif c + 1 not in table:
                return c + 1
            elif table[c + 1] >= ft:
                c += 1
            else:
                return None
            at[ft] = c

    with lock:
        first = {b for c in at.values() for b in (c, min(c + 1, 15))}
        run(first)
        for _ in range(16):
            more = {b for b in map(wanted, targets) if b is not None}
            if not more:
                break
            run(more)
        else:
            raise common.SimError(f"band search: no bracket for {sorted(targets)} in {table}")
    return dict(table), band


def _solve_fine(env, coarse, ftarget, temp, known, tag):
    """Fractional fine code where f = ftarget on `coarse`; `known` maps code -> f."""
    need = [c for c in (0, 255) if c not in known]
    if need:
        for c, r in zip(need, simulate(env, [(coarse, c, 0.0) for c in need], f"{tag}_ends", temp)):
            known[c] = r["f"]
    # beyond the band's ends
    if ftarget > known[0]:
        return 0.0, known
    if ftarget < known[255]:
        return 255.0, known
    # period against code through the known points (piecewise linear), then refine locally
    for _ in range(2):
        codes = sorted(known)
        x = None
        for lo, hi in zip(codes, codes[1:]):
            if known[lo] >= ftarget >= known[hi]:
                tl, th = 1 / known[lo], 1 / known[hi]
                x = lo + (hi - lo) * (1 / ftarget - tl) / (th - tl)
                break
        if x is None:
            raise common.SimError(f"fine code for {ftarget/1e9:.3f} GHz: frequency not monotonic in {known}")
        c0 = int(math.floor(x))
        pts = [c for c in (c0, c0 + 1) if 0 <= c <= 255 and c not in known]
        if not pts:
            return x, known
        for c, r in zip(pts, simulate(env, [(coarse, c, 0.0) for c in pts], f"{tag}_fine{c0}", temp)):
            known[c] = r["f"]
    codes = sorted(known)
    for lo, hi in zip(codes, codes[1:]):
        if known[lo] >= ftarget >= known[hi]:
            tl, th = 1 / known[lo], 1 / known[hi]
            return lo + (hi - lo) * (1 / ftarget - tl) / (th - tl), known
    raise common.SimError(f"fine code for {ftarget/1e9:.3f} GHz: no bracket in {known}")


def _in_period(known, ftarget):
    """Fractional code where f = ftarget, linear in period between the first two codes of
    `known` (code -> f) that bracket it; None when none do."""
    codes = sorted(known)
    for lo, hi in zip(codes, codes[1:]):
        if known[lo] >= ftarget >= known[hi]:
            tl, th = 1 / known[lo], 1 / known[hi]
            return lo + (hi - lo) * (1 / ftarget - tl) / (th - tl)
    return None


def _on_curve(curve, code):
    """f at `code` on a curve (code -> f), linear in period between its codes, held beyond them."""
    codes = sorted(curve)
    if code <= codes[0]:
        return curve[codes[0]]
    if code >= codes[-1]:
        return curve[codes[-1]]
    lo = max(c for c in codes if c <= code)
    hi = min(c for c in codes if c >= code)
    if lo == hi:
        return curve[lo]
    tl, th = 1 / curve[lo], 1 / curve[hi]
    return 1 / (tl + (th - tl) * (code - lo) / (hi - lo))


def _solve_near(env, coarse, ftarget, temp, curve, known, tag, rounds=4):
    """Fractional fine code where f = ftarget on `coarse` at temp, as _solve_fine finds it (linear
    in period between two adjacent codes that bracket the target, or an end code beyond it), but
    started from `curve`: the band's f against code at another temperature (code -> f), scaled
    through the measured point of `known` nearest the target.  The curve only places the codes
    to run; the result reads measured points alone.  Returns (code, known)."""
    known = dict(known)
    if not known or not curve:
        raise common.SimError(f"{tag}: no measured point or curve to start the fine code from")
    for _ in range(rounds):
        ref = min(known, key=lambda k: abs(known[k] - ftarget))
        scale = known[ref] / _on_curve(curve, ref)
        est = {k: f * scale for k, f in curve.items()}
        est.update(known)
        if ftarget > est[min(est)]:
            x = 0.0
        elif ftarget < est[max(est)]:
            x = 255.0
        else:
            x = _in_period(est, ftarget)
        if x is None:
            raise common.SimError(f"fine code for {ftarget/1e9:.3f} GHz: frequency not monotonic in {est}")
        c0 = min(254, max(0, int(math.floor(x))))
        pts = [c for c in (c0, c0 + 1) if c not in known]
        if pts:
            for c, r in zip(pts, simulate(env, [(coarse, c, 0.0) for c in pts], f"{tag}_fine{c0}", temp)):
                known[c] = r["f"]
        if c0 == 0 and ftarget > known[0]:
            return 0.0, known
        if c0 == 254 and ftarget < known[255]:
            return 255.0, known
        if known[c0] >= ftarget >= known[c0 + 1]:
            return _in_period({c0: known[c0], c0 + 1: known[c0 + 1]}, ftarget), known
    raise common.SimError(f"fine code for {ftarget/1e9:.3f} GHz on coarse {coarse}: no two adjacent codes "
                          f"bracket it after {rounds} rounds ({known})")


def search(env, ftarget, table, temp=None, tag="t", band=None):
    """Band search, fine code and re-centring as the logic does them (qlk_band): the slowest band
    that reaches the target at fine 128, then at most RECENTRES moves of one band toward a fine
    code outside FINE_LO..FINE_HI; returns a result dict.  table may hold only the bands about
    the target (bands_near), whose band(c) gives a band that a move reaches off it."""
    coarse = next((c for c in range(15, -1, -1) if table.get(c, 0.0) >= ftarget), 0)
    fines = {}
    for moves in range(RECENTRES + 1):
        if coarse not in table and band is not None:
            table = {**table, coarse: band(coarse)}
        known = fines.setdefault(coarse, {128: table[coarse]} if coarse in table else {})
        x, known = _solve_fine(env, coarse, ftarget, temp, known, f"{tag}_c{coarse}")
        code = int(round(x))
        if moves == RECENTRES:
            break
        if code > FINE_HI and coarse < 15:
            coarse += 1
        elif code < FINE_LO and coarse > 0:
            coarse -= 1
        else:
            break
    return {"coarse": coarse, "fine": code, "fine_pos": x / 255, "f": ftarget,
            "f0": known[0], "f255": known[255], "known": known}


def find_codes(env, f_target_hz):
    """Coarse and fine codes the logic would settle on for f_target_hz at env's corner.

    Returns dict(coarse, fine, fine_pos, f): f is the measured frequency at those codes.
    """
    table, band = bands_near(env, [f_target_hz])
    r = search(env, f_target_hz, table, tag=f"find{f_target_hz/1e9:.1f}", band=band)
    f = r["known"].get(r["fine"])
    if f is None:
        f = simulate(env, [(r["coarse"], r["fine"], 0.0)], "find_check")[0]["f"]
    return {"coarse": r["coarse"], "fine": r["fine"], "fine_pos": r["fine_pos"], "f": f}


def print_searches(res, kvco=None):
    """The searches' fine positions and codes, and Kvco where it was run."""
    for name in res:
        common.figure(f"fine_pos_{name}", res[name]["fine_pos"], "{:.4f}")
    for name in res:
        common.figure(f"coarse_{name}", res[name]["coarse"], "{:d}")
        common.figure(f"fine_{name}", res[name]["fine"], "{:d}")
    if kvco is not None:
        common.figure("kvco_ghz_per_v", kvco / 1e9, "{:.4f}")


def rule_margin(span_pct, steps_pct):
    """The fine span's margin over the rule span >= 2 x largest coarse step + 3 % (percent)."""
    steps = list(steps_pct)
    if not steps or span_pct is None or any(x is None or not math.isfinite(x) for x in steps + [span_pct]):
        raise ValueError(f"rule margin: span {span_pct}, steps {steps}")
    return span_pct - 2 * max(steps) - 3.0


def corner_temp(corner, limits=ROOT / "signoff" / "quadlock.limits.toml"):
    """The corner's own temperature in the specification's limits file, None if it names no such
    corner (a crossing's scratch corner, say)."""
    import tomllib
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise common.SimError(f"ring: cannot read the corners of {limits}: {e}") from None
    return next((float(c["temp"]) for c in corners if c.get("name") == corner and "temp" in c), None)


def row_temps(figure, config=ROOT / "signoff" / "quadlock.toml"):
    """The temperatures that the sign-off's rows on `figure` (bench.name) are stated at (their
    at = {temp = [...]}), from the configuration and the files it includes; empty when no such
    row names one (it is then judged at the corner's own temperature)."""
    import tomllib
    temps, files = set(), [Path(config)]
    while files:
        path = files.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise common.SimError(f"ring: cannot read the rows of {path}: {e}") from None
        inc = data.get("include", [])
        files += [ROOT / i for i in ([inc] if isinstance(inc, str) else inc)]
        for row in data.get("spec", []):
            if row.get("figure") == figure:
                t = row.get("at", {}).get("temp", [])
                temps |= {float(x) for x in (t if isinstance(t, list) else [t])}
    return temps


def point(env):
    """Which of sign-off's points this run is, from its folder: "corner" for the corner's own
    (spec/ring/ss), "stated" for a row's stated temperature (spec/ring/ss_temp_100), None for a
    run outside sign-off, which runs every row its temperature bears.  sign-off names no point in
    the environment; a folder named otherwise runs every row (more, never less)."""
    name = Path(env.dir).name
    if name == env.corner:
        return "corner"
    m = re.fullmatch(re.escape(env.corner) + r"_temp_(-?\d+(?:\.\d+)?)", name)
    if m and float(m.group(1)) == env.temp:
        return "stated"
    return None


def main(env, args):
    t_here = env.temp
    t_other = 100.0 if t_here <= 50 else 0.0
    own = corner_temp(env.corner)
    kind = point(env)
    # the carries, power and span rows are judged at the corner's own point only: not at a
    # temperature end, nor at sign-off's point for a row stated at the corner's own temperature
    # (ss at 100 C, ff at 0 C run twice: once for these rows, once for the stated ones)
    full = own is None or (own == t_here and kind != "stated")
    # the range, Kvco and drift_hold rows are stated at the temperature ends: a run between them
    # (tt's own 25 C) or at the corner's own point runs only the 8 GHz search that the carries
    # and power stand on
    stated = {n: row_temps(f"ring.{n}") for n in ("fine_pos_7g0", "kvco_ghz_per_v", "fine_pos_hold_7g0",
                                                  "fine_pos_hold_8g0")}

    def judged(*names):
        return own is None or any((t_here in stated[n] and kind != "corner") or (not stated[n] and kind != "stated")
                                  for n in names)

    holds = judged("fine_pos_hold_7g0", "fine_pos_hold_8g0")
    with_kvco = judged("kvco_ghz_per_v")
    targets = {n: ft for n, ft in TARGETS.items() if n == "8g0" or judged("fine_pos_7g0", "fine_pos_hold_7g0")}
    log(f"ring: corner {env.corner}, {t_here:g} C" + (f", sign-off's {kind} point" if kind else "")
        + (f" (hold at {t_other:g} C)" if holds else " (no hold, Kvco or 7.0 GHz search: their rows are stated at "
                                                     f"{sorted(stated['fine_pos_hold_7g0'])} C, on points of their own)")
        + f", netlist {env.netlist}"
        + ("" if full else f"; the corner's own point ({own:g} C) judges the carries, power and span"))
    if full:
        table, band = band_table(env), None
        steps = [100 * (1 - table[k + 1] / table[k]) for k in range(15)]
    else:
        # no row reads the steps here: only the bands about the targets
        table, band = bands_near(env, targets.values())
    log("ring: bands at fine 128: " + ", ".join(f"{c}:{table[c]/1e9:.4f}" for c in sorted(table)) + " GHz")
    # the targets' searches side by side, then every run that needs only their codes
    res = dict(zip(targets, together([lambda n=n, ft=ft: search(env, ft, table, tag=n, band=band)
                                      for n, ft in targets.items()])))
    for name, r in res.items():
        log(f"ring: {name}: coarse {r['coarse']}, fine {r['fine']} (pos {r['fine_pos']:.3f}); "
            f"fine 0..255 {r['f0']/1e9:.4f}..{r['f255']/1e9:.4f} GHz")
    r8 = res["8g0"]
    carries = (63, 127, 191)

    def hold_at(name, ft):
        """Drift while locked: the band chosen here, the fine position at the other temperature end."""
        r = res[name]
        fixed = simulate(env, [(r["coarse"], r["fine"], 0.0)], f"hold_{name}_fixed", temp=t_other)[0]["f"]
        # the band's curve here places the first codes there: the ends are not run again
        x, _ = _solve_near(env, r["coarse"], ft, t_other, r["known"], {r["fine"]: fixed}, f"hold_{name}")
        return x, fixed

    # span on the highest-capacitance band, LSB on the 8 GHz band
    b15 = res["7g0"]["known"] if "7g0" in res and res["7g0"]["coarse"] == 15 else None
    calls = {}
    if with_kvco:
        # Kvco on the 8 GHz codes
        calls["kvco"] = lambda: simulate(env, [(r8["coarse"], r8["fine"], -DV_KVCO), (r8["coarse"], r8["fine"], DV_KVCO)],
                                         "kvco", one_deck=True)
    if full:
        # carries on the 8 GHz band, in LSB of that band: +1 for an ideal bank; power on its codes
        calls["carries"] = lambda: simulate(env, [(r8["coarse"], k + d, 0.0) for k in carries for d in (0, 1)],
                                            "carries", one_deck=True)
        calls["power"] = lambda: simulate(env, [(r8["coarse"], r8["fine"], 0.0)], "power", power=True)[0]
    if holds:
        calls.update({f"hold_{name}": lambda n=name, ft=ft: hold_at(n, ft) for name, ft in targets.items()})
    if b15 is None and full:
        calls["span15"] = lambda: simulate(env, [(15, 0, 0.0), (15, 255, 0.0)], "span15")
    out = dict(zip(calls, together(calls.values())))
    if with_kvco:
        kv = out["kvco"]
        kvco = (kv[1]["f"] - kv[0]["f"]) / (2 * DV_KVCO)
    hold = {}
    for name, ft in targets.items() if holds else ():
        r = res[name]
        x, fixed = out[f"hold_{name}"]
        f_here = r["known"].get(r["fine"], ft)
        hold[name] = (x / 255, 100 * (fixed / f_here - 1) / (t_other - t_here))
        log(f"ring: {name} at {t_other:g} C on coarse {r['coarse']}: fine {x:.1f}, fixed-code f "
            f"{fixed/1e9:.4f} GHz")
    if not full:
        print_searches(res, kvco if with_kvco else None)
        for name in hold:
            common.figure(f"fine_pos_hold_{name}", hold[name][0], "{:.4f}")
            common.figure(f"drift_pct_per_c_{name}", hold[name][1], "{:.5f}")
        return 0
    if b15 is None:
        f15_0, f15_255 = out["span15"][0]["f"], out["span15"][1]["f"]
    else:
        f15_0, f15_255 = b15[0], b15[255]
    lsb8 = 100 * (r8["f0"] / r8["f255"] - 1) / 255
    cr = out["carries"]
    lsb_hz = (r8["f0"] - r8["f255"]) / 255
    carry_lsb = [(cr[2 * j]["f"] - cr[2 * j + 1]["f"]) / lsb_hz for j in range(len(carries))]
    log("ring: carries on the 8 GHz band: " + ", ".join(f"{k}->{k+1}: {c:+.2f} LSB" for k, c in zip(carries, carry_lsb)))
    pw = out["power"]
    if "rise" not in pw:
        raise common.SimError("ring power run: no 10-90 % edge of clk_out in the counted cycles")

    print_searches(res, kvco if with_kvco else None)
    common.figure("coarse_step_max_pct", max(steps), "{:.3f}")
    common.figure("coarse_step_min_pct", min(steps), "{:.3f}")
    common.figure("coarse_coverage", table[0] / table[15], "{:.4f}")
    common.figure("f_band0_ghz", table[0] / 1e9, "{:.4f}")
    common.figure("f_band15_ghz", table[15] / 1e9, "{:.4f}")
    span = 100 * (f15_0 / f15_255 - 1)
    common.figure("fine_span_pct", span, "{:.3f}")
    common.figure("fine_rule_margin_pct", rule_margin(span, steps), "{:.3f}")
    common.figure("fine_lsb_pct_8g0", lsb8, "{:.4f}")
    common.figure("fine_carry_min_lsb", min(carry_lsb), "{:.3f}")
    common.figure("ring_power_mw", pw["p_ring"] * 1e3, "{:.4f}")
    common.figure("vsn_mv", pw["vsn"] * 1e3, "{:.2f}")
    common.figure("vsn_ripple_mv", pw["vsn_ripple"] * 1e3, "{:.2f}")
    common.figure("out_buf_power_mw", pw["p_buf"] * 1e3, "{:.4f}")
    common.figure("duty_8g0_pct", 100 * pw["duty"], "{:.3f}")
    common.figure("clk_out_rise_ps", pw["rise"] * 1e12, "{:.3f}")
    common.figure("clk_out_fall_ps", pw["fall"] * 1e12, "{:.3f}")
    for name in hold:
        common.figure(f"fine_pos_hold_{name}", hold[name][0], "{:.4f}")
        common.figure(f"drift_pct_per_c_{name}", hold[name][1], "{:.5f}")
    return 0
