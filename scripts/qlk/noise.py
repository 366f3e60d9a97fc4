"""Ring sensitivity and device noise for the jitter budget (scripts/budget.py).

The ring's impulse sensitivity comes from transients of the loaded vco at the 8 GHz codes: each
kicked copy takes small charge kicks on one node, one kick every few cycles, each at a different
phase of the cycle, and the lasting shift of its clk_out crossings against an untouched
reference copy gives d(phase)/d(charge) at that phase.  The devices' noise comes
from .noise at bias points taken from the reference copy's waveform over one cycle: every ring
device is set up alone at each point, its drain held by a voltage source whose current is its
short-circuit noise.  ngspice devices are silent in transient, so everything here is an estimate
built from these two parts.
"""
import math
import re
import threading
from concurrent.futures import Future
from pathlib import Path

import numpy as np

from . import common, ring

ROOT = common.ROOT

# kicked nodes of ring_core, as seen from a vco instance, and the charge of one kick
KICK_NODES = {"out0": ("out0", 0.05e-15), "out1": ("out1", 0.05e-15), "out2": ("out2", 0.05e-15),
              "xs0": ("xring.xs0", 0.01e-15), "xs1": ("xring.xs1", 0.01e-15),
              "xs2": ("xring.xs2", 0.01e-15), "vsn": ("xring.vsn", 0.05e-15)}
# the copies, a transient a group, and one reference copy for all: the step is fixed and every run
# has the kicks' breakpoints, so the runs share their time points (ff: a reference in each run gave
# the ring and bias terms within 0.01 %, for 11 copies' simulator time instead of 8)
REFERENCE = "reference"
ISF_GROUPS = [[REFERENCE, "out0", "out1"], ["out2", "xs0", "xs1"], ["xs2", "vsn"]]
KICKS = 32           # kicks a node, spread over one cycle
GAP = 3              # cycles from one kick to the next: the ring's amplitude settles within two
SETTLE = 40          # cycles before the first kick: out_buf's duty loop moves the ring until about cycle 40
STEPS = 200          # time steps a cycle (jitter accuracy)
WIDTH = 2e-12        # triangular kick, base width

FOOTER_GATE = "vfix"   # Nf's gate in ring_core: the fixed V-to-I's mirror through the cell's RC low-pass
TRIM_GATE = "nt"       # Nc's gate: the trim V-to-I's mirror, VCTRL over Rt, unfiltered
KICKED = {"out0", "out1", "out2", "xs0", "xs1", "xs2", "vsn"}

DEVICE = re.compile(r"^\s*(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+nfin\s*=\s*(\d+)", re.I)


def ring_devices(netlist_text):
    """ring_core's transistors on the ring's own nodes (drain or source on a kicked node): the
    inverters, their series devices and the footer.  The V-to-I converters' noise reaches the ring
    through the footer's gates, and bias_noise measures it there."""
    out = {n: d for n, d in cell_devices(netlist_text, "ring_core").items()
           if d[0] in KICKED or d[2] in KICKED}
    if len(out) < 6:
        raise common.SimError(f"ring_core: only {len(out)} transistors on the ring's nodes read from the netlist")
    return out


def _kick_pwl(times, charge):
    """Triangular current pulses of the given charge, one at each time."""
    peak = 2 * charge / WIDTH
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - WIDTH/2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + WIDTH/2:.6e} 0"]
    return " ".join(pts)


def isf_run(env, coarse, fine, vbn, f_ring, copies, tag):
    """One transient: a vco for each of `copies`, kicked on that node, or untouched for REFERENCE.

    Returns (time, clk_out of each copy, ring node voltages of the reference copy or None, kick
    times)."""
    period = 1 / f_ring
    step = round(period / STEPS * 1e16) * 1e-16
    t_first = ring.T_START + SETTLE * period
    kicks = [t_first + k * GAP * period + k * period / KICKS for k in range(KICKS)]
    tstop = kicks[-1] + (GAP + 1) * period
    tstop = math.ceil(tstop / step) * step
    d = [f"* ring sensitivity: loaded vco at coarse {coarse}, fine {fine}", f".include {env.header}",
         f".include {env.netlist}", f".include {ROOT / 'spice' / 'vco.sp'}", "Vdd vdd 0 {vdd}"]
    ic = [f"v(vdd)={env.vdd}"]
    for i, name in enumerate(copies):
        d += ring._lines(i, coarse, fine, f"{ring.vref_lf(env.vdd):.6f}", vbn)
        ic += [f"v(xv{i}.out0)={env.vdd}", f"v(xv{i}.out1)=0", f"v(xv{i}.out2)={env.vdd}"]
        ic += ring.presets(env, ring.ring_path(i))
        if name != REFERENCE:
            node, charge = KICK_NODES[name]
            d.append(f"Ik{i} 0 xv{i}.{node} PWL({_kick_pwl(kicks, charge)})")
    r = copies.index(REFERENCE) if REFERENCE in copies else None
    probes = [] if r is None else [f"v(xv{r}.{n})" for n in ("out0", "out1", "out2")] + \
        [f"v(xv{r}.xring.{n})" for n in ("xs0", "xs1", "xs2", "vsn")]
    n = len(copies)
    d += [".ic " + " ".join(ic), ".option method=trap reltol=1e-4",
          f".tran {step:.4e} {tstop:.5e} 0 {step:.4e} uic", ".control", "set wr_singlescale",
          "set wr_vecnames", "run", common.END_MARK,
          f"wrdata isf_{tag}.dat " + " ".join([f"v(co{i})" for i in range(n)] + probes),
          ".endc", ".end"]
    common.run_ngspice("\n".join(d) + "\n", env.dir, f"isf_{tag}", tstop=tstop)
    data = np.loadtxt(env.dir / f"isf_{tag}.dat", skiprows=1, ndmin=2)
    if data.shape[1] != n + 1 + len(probes):
        raise common.SimError(f"isf_{tag}.dat: {data.shape[1]} columns")
    return data[:, 0], data[:, 1:1 + n], (data[:, 1 + n:] if probes else None), kicks


def rising(t, v, level):
    """Rising crossings of `level`, interpolated by a cubic through four samples."""
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    out = []
    for i in idx:
        lo, hi = max(i - 1, 0), min(i + 3, len(t))
        tt, ss = t[lo:hi], s[lo:hi]
        x = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
        if len(tt) == 4:
            c = np.polyfit(tt - t[i], ss, 3)
            for _ in range(4):
                y = np.polyval(c, x - t[i])
                dy = np.polyval(np.polyder(c), x - t[i])
                if dy <= 0:
                    break
                x -= y / dy
        out.append(x)
    return np.array(out)


def kick_response(t, ref, kicked, kicks, charge, level, t_kicked=None):
    """d(phase)/d(charge) (rad/C) at each kick, and each kick's phase in the reference's cycle.

    The phase is taken from the crossings of clk_out: the kicked copy's delay against the
    reference, just before the kick and just before the next one (GAP cycles later).  t_kicked:
    the kicked copy's time points, when it ran in another transient than the reference."""
    c0, c1 = rising(t, ref, level), rising(t if t_kicked is None else t_kicked, kicked, level)
    n = min(len(c0), len(c1))
    if n < SETTLE + GAP * len(kicks):
        raise common.SimError(f"ring sensitivity run: {n} crossings of clk_out, too few")
    c0, c1 = c0[:n], c1[:n]
    delay = c1 - c0
    period = np.median(np.diff(c0[SETTLE:]))
    out, phase = [], []
    for k, tk in enumerate(kicks):
        before = np.where(c0 < tk - WIDTH)[0]
        after = np.where(c0 < (kicks[k + 1] - WIDTH if k + 1 < len(kicks) else tk + GAP * period))[0]
        if len(before) == 0 or len(after) == 0 or after[-1] - before[-1] < GAP - 1:
            raise common.SimError(f"ring sensitivity run: no clean crossings around kick {k}")
        shift = delay[after[-1]] - delay[before[-1]]
        out.append(-2 * math.pi * shift / period / charge)
        phase.append(((tk - c0[before[-1]]) / period) % 1.0)
    return np.array(phase), np.array(out), period


def read_table(path, names):
    """Columns of a wrdata file (single scale, vector names on the first line) by name."""
    path = Path(path)
    if not path.exists():
        raise common.SimError(f"no noise data file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise common.SimError(f"{path}: empty")
    head = [h.lower() for h in lines[0].split()]
    rows = []
    for ln in lines[1:]:
        if not ln.strip():
            continue
        try:
            rows.append([float(x) for x in ln.split()])
        except ValueError:
            raise common.SimError(f"{path}: unparsed line '{ln[:60]}'")
    if not rows or any(len(r) != len(head) for r in rows):
        raise common.SimError(f"{path}: {len(rows)} rows, not all of {len(head)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise common.SimError(f"{path}: a value is not finite")
    out = {"frequency": data[:, 0]}
    for n in names:
        if n.lower() not in head:
            raise common.SimError(f"{path}: no column {n}")
        out[n] = data[:, head.index(n.lower())]
    return out


def run_noise(env, lines, output, source, vectors, tag, fstart=1e3, fstop=1e10, per_decade=10,
              at_op=()):
    """A .noise analysis of the given circuit lines; returns the named spectra (V/sqrt(Hz)), and
    with `at_op` (control lines run after the operating point) the log under "log".

    KLU is never selected here: it breaks .noise."""
    deck = [f"* noise: {tag}", f".include {env.header}", f".include {env.netlist}"] + lines + [
        ".control", "set wr_singlescale", "set wr_vecnames", "op"] + list(at_op) + [
        f"noise {output} {source} dec {per_decade} {fstart:g} {fstop:g} 1",
        "setplot noise1", f"wrdata noise_{tag}.dat " + " ".join(vectors), "rusage", ".endc", ".end"]
    log = common.run_ngspice("\n".join(deck) + "\n", env.dir, f"noise_{tag}")
    out = read_table(Path(env.dir) / f"noise_{tag}.dat", vectors)
    out["log"] = log
    return out


def device_noise(env, devices, points):
    """Short-circuit drain noise of each ring device at each bias point.

    devices: name -> (drain, gate, source, bulk, model, nfin); points: list of dicts node ->
    voltage.  Returns arrays [point][device] of the white density (A^2/Hz, at 1 GHz, flicker
    removed) and of the flicker density at 1 MHz (A^2/Hz), the flicker slope, and Nf's and Nc's gm."""
    names = list(devices)
    lines, sums, vec = [], [], []
    for j, volts in enumerate(points):
        for n in names:
            dn, gn, sn, bn, model, nfin = devices[n]
            inst = f"nd{j}_{n}"
            v = {k: volts[k] for k in (dn, gn, sn, bn)}
            lines += [f"Vd{j}_{n} dd{j}_{n} 0 {v[dn]:.6f}", f"Vi{j}_{n} dd{j}_{n} di{j}_{n} 0",
                      f"Vg{j}_{n} gg{j}_{n} 0 {v[gn]:.6f}", f"Vs{j}_{n} ss{j}_{n} 0 {v[sn]:.6f}",
                      f"Vb{j}_{n} bb{j}_{n} 0 {v[bn]:.6f}",
                      f"{inst} di{j}_{n} gg{j}_{n} ss{j}_{n} bb{j}_{n} {model} nfin={nfin}",
                      f"F{j}_{n} 0 sum Vi{j}_{n} 1"]
            vec += [f"onoise_{inst}", f"onoise_{inst}_1overf"]
    lines += ["Rsum sum 0 1 noisy=0", "Vin vin 0 0 AC 1", "Rin vin 0 1 noisy=0"]
    gates = [n for n in names if devices[n][1] in (FOOTER_GATE, TRIM_GATE)]
    at_op = []
    for j in range(len(points)):
        for n in gates:
            at_op += [f"let gm{j}_{n} = @nd{j}_{n}[gm]", f"print gm{j}_{n}"]
    spectra = run_noise(env, lines, "v(sum)", "vin", vec, "ring_devices", 1e4, 1e9, 1, at_op)
    meas = common.parse_meas(spectra["log"])
    gm = {n: np.array(common.need(meas, *[f"gm{j}_{n}" for j in range(len(points))])) for n in gates}
    f = spectra["frequency"]
    i_hi = int(np.argmin(abs(np.log(f / 1e9))))
    i_1m = int(np.argmin(abs(np.log(f / 1e6))))
    i_lo = int(np.argmin(abs(np.log(f / 1e4))))
    white = np.zeros((len(points), len(names)))
    flick = np.zeros_like(white)
    slope = np.zeros_like(white)
    for j in range(len(points)):
        for k, n in enumerate(names):
            tot, fl = spectra[f"onoise_nd{j}_{n}"] ** 2, spectra[f"onoise_nd{j}_{n}_1overf"] ** 2
            white[j, k] = max(tot[i_hi] - fl[i_hi], 0.0)
            flick[j, k] = fl[i_1m]
            slope[j, k] = (math.log(fl[i_lo] / fl[i_1m]) / math.log(f[i_1m] / f[i_lo])
                           if fl[i_lo] > 0 and fl[i_1m] > 0 else 1.0)
    return names, white, flick, slope, gm


POINTS = 32          # bias points over one cycle
PROBES = ["out0", "out1", "out2", "xs0", "xs1", "xs2", "vsn"]


def _periodic(phase, values, at):
    """Linear interpolation of a periodic function of phase (0..1) sampled at `phase`."""
    order = np.argsort(phase)
    p, v = np.asarray(phase)[order], np.asarray(values)[order]
    p = np.concatenate([p[-1:] - 1, p, p[:1] + 1])
    v = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(at, p, v)


_ring_noise = {}
_ring_noise_lock = threading.Lock()


def _noise_key(env, coarse, fine, vbn, f_ring):
    return (str(env.header), str(env.netlist), str(env.dir), int(coarse), int(fine), float(vbn), float(f_ring))


def start_ring_noise(env, coarse, fine, vbn, f_ring):
    """Start ring_noise for these arguments in a thread of its own and return at once: a later
    ring_noise call with the same arguments waits for this one's result (or its error)."""
    key = _noise_key(env, coarse, fine, vbn, f_ring)
    with _ring_noise_lock:
        if key in _ring_noise:
            return _ring_noise[key]
        future = _ring_noise[key] = Future()

    def work():
        try:
            with common.urgent():          # the longest runs of the bench: first to a free slot
                future.set_result(_ring_noise_runs(env, coarse, fine, vbn, f_ring))
        except BaseException as e:
            future.set_exception(e)

    threading.Thread(target=work, name="ring_noise").start()
    return future


def ring_noise(env, coarse, fine, vbn, f_ring, parallel=len(ISF_GROUPS)):
    """ring_noise_runs' result for these arguments, run once a process (start_ring_noise may have
    started it already)."""
    key = _noise_key(env, coarse, fine, vbn, f_ring)
    with _ring_noise_lock:
        future = _ring_noise.get(key)
        mine = future is None
        if mine:
            future = _ring_noise[key] = Future()
    if mine:
        try:
            future.set_result(_ring_noise_runs(env, coarse, fine, vbn, f_ring, parallel))
        except BaseException as e:
            future.set_exception(e)
    return future.result()


def _ring_noise_runs(env, coarse, fine, vbn, f_ring, parallel=len(ISF_GROUPS)):
    """Phase-noise coefficients of the free-running ring at the given codes.

    Returns a dict: white (rad^2/s^2 per Hz: S_phi(f) = white / (2 pi f)^2), flicker (a list of
    (c, slope): S_phi(f) = c^2 (1 MHz / f)^slope / (2 pi f)^2, one for each device), c_vbn and
    c_vctrl (rad/s per volt on Nf's and Nc's gates, averaged over the cycle), the sensitivity of
    each node against phase, and each device's share.  c_vbn is the sensitivity to Nf's gate
    (FOOTER_GATE); c_vctrl is the sensitivity to Nc's gate times d v(nt) / d VCTRL, read from the
    trim V-to-I's operating points 25 mV either side of VREF_LF; c_trim is the sensitivity to Nc's
    gate itself."""
    groups = ISF_GROUPS
    kicked = sorted(n for g in groups for n in g if n != REFERENCE)
    if sum(g.count(REFERENCE) for g in groups) != 1 or kicked != sorted(KICK_NODES):
        raise common.SimError(f"ring sensitivity: groups {groups} need one reference copy and each node once")
    runs = common.side_by_side([lambda g=g: isf_run(env, coarse, fine, vbn, f_ring, g, "_".join(g))
                                for g in groups], limit=parallel)
    level = env.vdd / 2
    k = next(k for k, g in enumerate(groups) if REFERENCE in g)
    t, co, probes, kicks = runs[k]
    ref = co[:, groups[k].index(REFERENCE)]
    sens, periods = {}, []
    for group, (tg, cg, _p, _k) in zip(groups, runs):
        for i, name in enumerate(group):
            if name == REFERENCE:
                continue
            ph, s, per = kick_response(t, ref, cg[:, i], kicks, KICK_NODES[name][1], level, t_kicked=tg)
            sens[name] = (ph, s)
            periods.append(per)

    # bias points: the reference copy over its last whole cycle before the final kick settles
    c0 = rising(t, ref, level)
    period = float(np.median(np.diff(c0[SETTLE:])))
    start = c0[-3]
    theta = (np.arange(POINTS) + 0.5) / POINTS
    levels = ring.bias_levels(env)
    points = []
    for th in theta:
        tj = start + th * period
        v = {n: float(np.interp(tj, t, probes[:, k])) for k, n in enumerate(PROBES)}
        v.update({"vdd": env.vdd, "vss": 0.0, "en": env.vdd, FOOTER_GATE: levels[FOOTER_GATE],
                  TRIM_GATE: levels[TRIM_GATE]})
        points.append(v)
    devices = ring_devices(env.netlist_text)
    missing = {x for d in devices.values() for x in d[:4]} - set(points[0])
    if missing:
        raise common.SimError(f"ring_core nodes without a bias point: {sorted(missing)}")
    names, white, flick, slope, gm = device_noise(env, devices, points)

    s_at = {n: _periodic(*sens[n], theta) for n in sens}
    zero = np.zeros(POINTS)
    share = {}
    w_total, fl = 0.0, []
    for k, n in enumerate(names):
        dn, _g, sn, *_ = devices[n]
        s = s_at.get(dn, zero) - s_at.get(sn, zero)
        w = float(np.mean(s ** 2 * white[:, k]))
        c = float(np.mean(s * np.sqrt(flick[:, k])))
        e = float(np.median(slope[:, k]))
        w_total += w
        fl.append((c, e))
        share[n] = (w, c * c)
    by_gate = {devices[n][1]: n for n in gm}
    missing = [g for g in (FOOTER_GATE, TRIM_GATE) if g not in by_gate]
    if missing:
        raise common.SimError(f"ring_core: no device gated by {', '.join(missing)}")
    c_vbn = float(np.mean(s_at["vsn"] * gm[by_gate[FOOTER_GATE]]))
    c_trim = float(np.mean(s_at["vsn"] * gm[by_gate[TRIM_GATE]]))
    dv = 0.025
    gain = (ring.bias_levels(env, dv=dv)[TRIM_GATE] - ring.bias_levels(env, dv=-dv)[TRIM_GATE]) / (2 * dv)
    if not gain > 0:
        raise common.SimError(f"ring_core: Nc's gate does not rise with VCTRL ({gain:.4f} V/V)")
    c_vctrl = c_trim * gain
    return {"white": w_total, "flicker": fl, "c_vbn": c_vbn, "c_trim": c_trim, "c_vctrl": c_vctrl, "f": 1 / period,
            "sensitivity": sens, "share": share, "theta": theta, "points": points}


def bias_noise(env, node=FOOTER_GATE):
    """Noise density (V/sqrt(Hz)) against frequency at one of the ring's footer gates: Nf's
    (FOOTER_GATE: the fixed V-to-I, its divider, OTA and Rf, through the cell's RC low-pass) or
    Nc's (TRIM_GATE: the trim V-to-I and Rt, VCTRL held), with bias_cgm's vbn on the converters'
    tails, at the operating point.  en is high, as in a running ring, so that the filter's bypass
    is open; the ring's DC point is then its balanced one, which .noise needs and a transient never
    visits, and which loads the footer's gates only through Nf's and Nc's gate capacitance."""
    lines = ["Vdd vdd 0 {vdd} AC 1", "xb vdd 0 vdd vbn vbp vbias vmid bias_cgm",
             ".nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35",
             "Ven en 0 {vdd}", "Vc vc 0 {vdd/2}", "xr vdd 0 vc vbn en o0 o1 o2 ring_core"]
    gate = f"xr.{node}"
    r = run_noise(env, lines, f"v({gate})", "vdd", ["onoise_spectrum"], f"footer_{node}", 1e3, 1e10, 10,
                  ["let vbn_op = v(vbn)", f"let gate_op = v({gate})", "print vbn_op gate_op"])
    vbn, gate_op = common.need(common.parse_meas(r["log"]), "vbn_op", "gate_op")
    if vbn < 0.2:
        raise common.SimError(f"bias noise run: vbn {vbn:.4f} V, the bias is not running")
    if not 0.1 < gate_op < 0.6:
        raise common.SimError(f"bias noise run: the footer gate {node} sits at {gate_op:.4f} V: its V-to-I is not running")
    return r["frequency"], r["onoise_spectrum"]


def chopped_devices(devices, switch_gates):
    """qspd's devices whose flicker the loop chops: every device that is not a sampling switch (a
    gate on a REF or DIV line), i.e. the two tails and what sets the NMOS tail's gate (its common-mode
    loop), whose noise reaches the outputs only through a tail's current, which changes output at
    2 f_ref.  Refuses a cell with no tail on vbp or with no switches."""
    keep = [n for n, d in devices.items() if d[1] not in switch_gates]
    if not any(devices[n][1] == "vbp" for n in keep):
        raise common.SimError("qspd: no tail device on vbp")
    if len(keep) == len(devices) or len(keep) < 2:
        raise common.SimError(f"qspd: {len(keep)} tail and bias devices of {len(devices)}: no sampling switches, "
                              "or no second tail")
    return keep


def detector_noise(env, ndiv=32):
    """VCTRL noise of qspd, ota and loop_filter at one steering state of the balance point.

    At balance both paths' xor waveforms agree, so each instant has both tails on one output;
    the deck holds the state where both act on outp.  In the loop the tails' currents change
    output at 2 f_ref, which chops their flicker (and the bias's flicker that reaches them) away
    from the loop's band, so those parts are dropped.  The OTA's tails share vbias, so the bias's
    flicker reaches VCTRL there only as common mode and is dropped with it.
    Returns (frequency, VCTRL density in V/sqrt(Hz))."""
    hi, lo = "{vdd}", "0"
    state = {"refi": hi, "refib": lo, "divq": lo, "divqb": hi, "divi": hi, "divib": lo,
             "refq": lo, "refqb": hi}
    lines = ["Vdd vdd 0 {vdd} AC 1", "Ven en 0 {vdd}", f"Vgsel gsel 0 {hi if ndiv == 32 else lo}",
             "Vpark park 0 0", "xb vdd 0 en vbn vbp vbias vmid bias_cgm",
             ".nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35"]
    lines += [f"V{k} {k} 0 {val}" for k, val in state.items()]
    lines += ["xq vdd 0 refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn qspd",
              "xo vdd 0 outp outn en gsel vbias lfin ota",
              "xl vdd 0 lfin park vmid vctrl loop_filter"]
    tails = chopped_devices(cell_devices(env.netlist_text, "qspd"), state)
    chopped = [f"onoise_n.xq.{n}_1overf" for n in tails]
    chopped += [f"onoise_n.xb.{n}_1overf" for n in cell_devices(env.netlist_text, "bias_cgm")]
    r = run_noise(env, lines, "v(vctrl)", "vdd", ["onoise_spectrum"] + chopped, "detector",
                  1e3, 1e10, 10, ["let vctrl_vmid = v(vctrl)-v(vmid)", "print vctrl_vmid"])
    offset = common.need(common.parse_meas(r["log"]), "vctrl_vmid")[0]
    if abs(offset) > 0.05:
        raise common.SimError(f"detector noise deck: VCTRL sits {offset*1e3:.1f} mV off VMID, not at balance")
    s = r["onoise_spectrum"] ** 2 - sum(r[c] ** 2 for c in chopped)
    return r["frequency"], np.sqrt(np.maximum(s, 0.0))


def reference_noise(env):
    """Per-edge timing noise of the reference path: ref_ppf and the I buffer at its self-biased
    point, the 50 ohm source included, output at the buffer's second stage (x2) where its edge is
    still linear.  The sine's slope there is the 0 dBm source's (0.632 V open-circuit peak) times
    the 250 MHz gain from the source; the noise is the whole of x2's spectrum, 1 kHz to 20 GHz.
    Returns (edge jitter in s, rms noise at x2 in V, slope at x2 in V/s, noise referred to ppi in V)."""
    from . import refpath
    lines = ["Vdd vdd 0 {vdd}", "Vsrc src 0 0 AC 1", "Rsrc src ref 50",
             "xppf vdd 0 ref ppi ppq ppl ref_ppf", "xbi vdd 0 ppi ri rib ref_buf",
             "xbq vdd 0 ppq rq rqb ref_buf", "xbl vdd 0 ppl rl rlb ref_buf"]
    at_op = ["let x1_op = v(xbi.x1)", "let x2_op = v(xbi.x2)", "print x1_op x2_op",
             f"ac lin 1 {refpath.F_REF:g} {refpath.F_REF:g}", "let g_x2 = mag(v(xbi.x2))",
             "let g_ppi = mag(v(ppi))", "print g_x2 g_ppi"]
    r = run_noise(env, lines, "v(xbi.x2)", "vsrc", ["onoise_spectrum"], "reference", 1e3, 2e10, 20, at_op)
    x2, g2, gp = reference_gains(r["log"])
    if not 0.2 * env.vdd < x2 < 0.8 * env.vdd:
        raise common.SimError(f"reference noise deck: x2 rests at {x2:.3f} V, outside its linear range")
    f, v = r["frequency"], r["onoise_spectrum"]
    vrms = math.sqrt(float(np.trapezoid(v ** 2, f)))
    slope = 2 * math.pi * refpath.F_REF * refpath.VOC * g2
    return vrms / slope, vrms, slope, vrms * gp / g2


def reference_gains(log):
    """x2's resting level, the 250 MHz gains from the source to x2 and to ppi, from the noise log."""
    x2, g2, gp = common.need(common.parse_meas(log), "x2_op", "g_x2", "g_ppi")
    if g2 <= 0 or gp <= 0:
        raise common.SimError(f"reference noise deck: gains {g2:.4g} (x2), {gp:.4g} (ppi)")
    return x2, g2, gp


def cell_devices(netlist_text, cell):
    """A cell's transistors from the netlist: name -> (drain, gate, source, bulk, model, nfin)."""
    m = re.search(rf"^\s*\.subckt\s+{cell}\b(.*?)^\s*\.ends", netlist_text, re.S | re.M | re.I)
    if not m:
        raise common.SimError(f"no {cell} subcircuit in the netlist")
    out = {}
    for line in m.group(1).splitlines():
        d = DEVICE.match(line)
        if d:
            out[d.group(1).lower()] = (d.group(2), d.group(3), d.group(4), d.group(5), d.group(6), int(d.group(7)))
    if not out:
        raise common.SimError(f"{cell}: no transistors read from the netlist")
    return out
