"""Output clock at the 20 fF sampler under threshold mismatch (bench `buffer`).

The loaded vco (ring_core, both capbanks, out_buf with the sampler and div2_tspc on div_ck) runs
at the code for N x 250 MHz with VCTRL at vdd/2, once without mismatch and once for each fixed
seed with DELVTRAND on every transistor of the vco cells, SEEDS_A_DECK seeds a deck and the
decks side by side.  Every copy starts from the parked state (en low) as the product does after
bias settle, so out_buf's duty loop slews from its standby level and settles inside the run.
"""
import copy
import math
import re
import sys

import numpy as np

from . import common, measure, ring, variation

ROOT = common.ROOT
FREF = 250e6
VCO_CELLS = ["ring_core", "capbank_coarse", "capbank_fine", "out_buf", "vco"]
SETTLE_CYCLES = 34    # out_buf's duty loop from standby: within 0.1 % in about 20 at tt, 36 for the worst seed at ss
COUNT = 8             # cycles measured after the settle
STEP_MAX = 2.5e-12    # a fixed step: trtol=1 put 4100 points on 6.5 ns at ff (12 minutes)
EN_RISE = 20e-12
FREQ_SETTLE, FREQ_COUNT = 8, 10
FINE_POINTS = (0, 64, 192, 255)
SEEDS_A_DECK = 1      # copies at their own frequencies: in one deck every copy iterates as often as the worst


def log(*a):
    print(*a, file=sys.stderr)


def clock_figures(t, v, vdd, start, count=COUNT):
    """Duty (0..1), frequency and mean 10-90 % rise and fall of a clock over `count` cycles from
    its first rising mid-level crossing at or after `start`."""
    up = measure.crossings(t, v, vdd / 2, rising=True)
    dn = measure.crossings(t, v, vdd / 2, rising=False)
    up = up[up >= start]
    if len(up) < count + 1:
        raise ValueError(f"{len(up)} rising crossings after {start*1e9:.3f} ns, {count + 1} needed")
    a, b = up[0], up[count]
    period = (b - a) / count
    highs = []
    for e in up[:count]:
        fall = dn[dn > e]
        if len(fall) == 0:
            raise ValueError("a rising edge with no falling edge after it")
        highs.append(fall[0] - e)
    lo10, lo90 = measure.crossings(t, v, 0.1 * vdd), measure.crossings(t, v, 0.9 * vdd)
    hi90, hi10 = (measure.crossings(t, v, 0.9 * vdd, rising=False),
                  measure.crossings(t, v, 0.1 * vdd, rising=False))
    rise = [e - lo10[lo10 < e][-1] for e in lo90 if a <= e <= b and np.any(lo10 < e)]
    fall = [e - hi90[hi90 < e][-1] for e in hi10 if a <= e <= b and np.any(hi90 < e)]
    if len(rise) < count // 2 or len(fall) < count // 2:
        raise ValueError("the clock does not swing through 10 and 90 % of the supply")
    return {"duty": float(np.mean(highs)) / period, "f": 1 / period,
            "rise": float(np.mean(rise)), "fall": float(np.mean(fall))}


def spread(results):
    """Lowest and highest duty and the slowest edge over a list of clock_figures results."""
    if not results:
        raise ValueError("no results")
    duty = [r["duty"] for r in results]
    edge = [max(r["rise"], r["fall"]) for r in results]
    if not all(math.isfinite(x) for x in duty + edge):
        raise ValueError("a result is not finite")
    return min(duty), max(duty), max(edge)


def instance(name, cell, coarse, fine, vbn):
    """One loaded vco: codes, VCTRL at vdd/2, the sampler on clk_out and div2_tspc on div_ck."""
    ts = " ".join(f"t{name}_{k}" for k in range(15))
    fs = " ".join(f"f{name}_{k}" for k in range(8))
    d = [f"Vbn{name} vbn{name} 0 {vbn:.6f}",
         f"xv{name} vdd 0 vc vbn{name} en {ts} {fs} co{name} dk{name} {cell}",
         f"xd{name} vdd 0 dk{name} vdd dq{name} div2_tspc",
         f"Cs{name} co{name} 0 {{20f*cscale}}",       # the ADC's sampler
         f"Cq{name} dq{name} 0 1.5f"]                  # div78_tspc's clock input
    d += [f"Vt{name}_{k} t{name}_{k} 0 {{{'vdd' if k < coarse else '0'}}}" for k in range(15)]
    d += [f"Vf{name}_{k} f{name}_{k} 0 {{{'vdd' if (fine >> k) & 1 else '0'}}}" for k in range(8)]
    return d


_retried = set()


def run_once_more(run, tag):
    """Run; False when it stopped on a time step too small for the first time (the caller then
    runs it once more on shorter steps: BSIM-CMG's Newton failed on some edges at ff, 0 C, at
    3.7 and 4.9 ps steps and passed at 2.5 and 3.5 ps).  A second such stop, or any other
    failure, raises."""
    try:
        run()
        return True
    except common.SimError as e:
        if "Timestep too small" not in str(e) or tag in _retried:
            raise
        _retried.add(tag)
        log(f"buffer: {tag}: time step too small; once more with the longest step at 2/3")
        return False


def standby_state(env, vbn):
    """Node voltages of one parked vco instance (en low) at its operating point, as
    {node inside instance "0": V}.  The decks start every copy there with uic: an operating point
    of thirty copies at once does not converge."""
    d = ["* buffer bench: the parked vco's operating point", f".include {env.header}",
         f".include {env.netlist}", f".include {ROOT / 'spice' / 'vco.sp'}", "Vdd vdd 0 {vdd}",
         "Vc vc 0 {vdd/2}", "Ven en 0 0"]
    d += instance("0", "vco", 8, 128, vbn)
    d += [".control", "op", "print all", 'echo "standby op done"', ".endc", ".end"]
    folder = env.dir
    folder.mkdir(parents=True, exist_ok=True)
    common.write_spiceinit(folder)
    (folder / "standby.sp").write_text("\n".join(d) + "\n")
    with common.slot():
        p = common.run_process(["ngspice", "-b", "standby.sp"], cwd=folder, name="standby")
    log = p.stdout + "\n" + p.stderr
    (folder / "standby.log").write_text(log)
    if p.returncode != 0 or "standby op done" not in log or common.FATAL.search(log):
        raise common.SimError(f"buffer: the parked vco's operating point failed ({folder / 'standby.log'})")
    state = {}
    for name, value in re.findall(r"^((?:xv0|xd0)\.[^\s#=]+|co0|dk0|dq0)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        state[name] = float(value)
    if not any(k.startswith("xv0.xob.") for k in state) or not any(k.startswith("xv0.xring.") for k in state):
        raise common.SimError("buffer: the parked vco's operating point lists no ring or out_buf node")
    return state


def presets(state, name):
    """.ic entries that start instance `name` at the parked state."""
    out = []
    for node, v in state.items():
        if node.startswith(("xv0.", "xd0.")):
            node = node[:2] + name + node[3:]
        else:
            node = node[:-1] + name
        out.append(f"v({node})={v:.6g}")
    return out


def deck(env, coarse, fine, vbn, fclk, seeds, state, step=STEP_MAX, nominal=True, name="buffer"):
    """The nominal copy (name n) if asked and one copy a seed (names s1, s2, ...), and the run's
    length for a clock near fclk; the record goes to <name>.dat, a column a copy in that order."""
    text = env.netlist_text + "\n" + (ROOT / "spice" / "vco.sp").read_text()
    d = [f"* buffer bench: loaded vco at coarse {coarse}, fine {fine}, {len(seeds)} mismatch seeds",
         f".include {env.header}", f".include {env.netlist}", f".include {ROOT / 'spice' / 'vco.sp'}"]
    for s in seeds:
        d.append(variation.vary(text, VCO_CELLS, s, f"_s{s}"))
    d += ["Vdd vdd 0 {vdd}", "Vc vc 0 {vdd/2}", f"Ven en 0 pwl(0 0 {EN_RISE:.3e} {{vdd}})"]
    if nominal:
        d += instance("n", "vco", coarse, fine, vbn) + [".ic " + " ".join(presets(state, "n"))]
    for s in seeds:
        d += instance(f"s{s}", f"vco_s{s}", coarse, fine, vbn) + [".ic " + " ".join(presets(state, f"s{s}"))]
    if not nominal and not seeds:
        raise common.SimError("buffer: a deck with no copy")
    step = round(step * 1e15) * 1e-15
    tstop = math.ceil((EN_RISE + (SETTLE_CYCLES + COUNT + 3) / (0.95 * fclk)) / step) * step
    vecs = (["v(con)"] if nominal else []) + [f"v(cos{s})" for s in seeds]
    d += [f".save {' '.join(vecs)}", ".option method=trap", f".tran {step:.3e} {tstop:.4e} 0 {step:.3e} uic",
          ".control",
          "set wr_singlescale", "set wr_vecnames", "run", common.END_MARK,
          f"wrdata {name}.dat " + " ".join(vecs), "rusage", ".endc", ".end"]
    return "\n".join(d) + "\n", tstop


def decks(seeds, size=SEEDS_A_DECK):
    """The copies of each deck: the nominal's alone (None), then the seeds, `size` a deck."""
    if size < 1:
        raise ValueError(f"{size} seeds a deck")
    return [[None]] + [list(seeds[i:i + size]) for i in range(0, len(seeds), size)]


def run_copies(env, coarse, fine, vbn, fclk, copies, state):
    """Time and one clock column a copy (None: the nominal) of one deck, run once more on
    shorter steps if it stopped on a time step too small."""
    seeds = [c for c in copies if c is not None]
    name = "buffer_" + "_".join("n" if c is None else f"s{c}" for c in copies)

    def make(step):
        return deck(env, coarse, fine, vbn, fclk, seeds, state, step, nominal=None in copies, name=name)

    text, tstop = make(STEP_MAX)
    if not run_once_more(lambda: common.run_ngspice(text, env.dir, name, tstop=tstop), str(env.dir / name)):
        text, tstop = make(STEP_MAX * 2 / 3)
        common.run_ngspice(text, env.dir, name, tstop=tstop)
    data = np.loadtxt(env.dir / f"{name}.dat", skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(copies):
        raise common.SimError(f"buffer: {name}.dat has {data.shape[1]} columns, {1 + len(copies)} expected")
    return {c: (data[:, 0], data[:, 1 + k]) for k, c in enumerate(copies)}


def frequencies(env, points, tag, vbn, bounds, state, steps=30):
    """f of the nominal loaded vco at each (coarse, fine): one deck from standby's operating
    point, counted over FREQ_COUNT cycles after FREQ_SETTLE.  bounds: (low, high) on f."""
    d = [f"* buffer bench: code search, {tag}", f".include {env.header}", f".include {env.netlist}",
         f".include {ROOT / 'spice' / 'vco.sp'}", "Vdd vdd 0 {vdd}", "Vc vc 0 {vdd/2}",
         f"Ven en 0 pwl(0 0 {EN_RISE:.3e} {{vdd}})"]
    for i, (c, f) in enumerate(points):
        d += instance(f"{i}", "vco", c, f, vbn) + [".ic " + " ".join(presets(state, f"{i}"))]
    step = round(1 / (steps * bounds[1]) * 1e15) * 1e-15
    tstop = math.ceil((EN_RISE + (FREQ_SETTLE + FREQ_COUNT + 2) / bounds[0]) / step) * step
    vecs = " ".join(f"v(co{i})" for i in range(len(points)))
    d += [f".save {vecs}", ".option method=trap trtol=1", f".tran {step:.3e} {tstop:.4e} 0 {step:.3e} uic", ".control",
          "set wr_singlescale", "set wr_vecnames", "run", common.END_MARK, f"wrdata {tag}.dat {vecs}",
          "rusage", ".endc", ".end"]
    if not run_once_more(lambda: common.run_ngspice("\n".join(d) + "\n", env.dir, tag, tstop=tstop),
                         str(env.dir / tag)):
        return frequencies(env, points, tag, vbn, bounds, state, steps * 1.5)
    data = np.loadtxt(env.dir / f"{tag}.dat", skiprows=1, ndmin=2)
    out = []
    for i in range(len(points)):
        up = measure.crossings(data[:, 0], data[:, 1 + i], env.vdd / 2)
        if len(up) < FREQ_SETTLE + FREQ_COUNT + 1:
            raise common.SimError(f"buffer {tag}: {points[i]} gave {len(up)} rising crossings of "
                                  f"clk_out, {FREQ_SETTLE + FREQ_COUNT + 1} needed")
        out.append(FREQ_COUNT / (up[FREQ_SETTLE + FREQ_COUNT] - up[FREQ_SETTLE]))
    return out


def _measure(env, points, tag, vbn, fguess, state):
    return dict(zip(points, frequencies(env, points, tag, vbn,
                                        (0.7 * min(fguess(p) for p in points),
                                         1.3 * max(fguess(p) for p in points)), state)))


def find_code(env, ftarget, vbn, state):
    """Coarse and fine codes as the logic's band search and re-centring end on them (the ring
    bench's rule: the slowest band at fine 128 that still reaches ftarget, then fine re-centred
    into FINE_LO..FINE_HI), from a few bands around the process's guess.  Returns (coarse,
    fine, {fine: f} on that band)."""
    seen = {}

    def fguess(p):
        if p in seen:
            return seen[p]
        lo, hi = ring._guess(env, p[0], p[1])
        return math.sqrt(lo * hi)

    centre = min(range(16), key=lambda c: abs(fguess((c, 128)) - ftarget))
    todo = list(range(min(max(centre - 1, 0), 12), min(max(centre - 1, 0), 12) + 4))
    while todo:
        seen.update(_measure(env, [(c, 128) for c in todo], f"bands{todo[0]}", vbn, fguess, state))
        have = sorted(c for c, f in seen if f == 128)
        if seen[(have[0], 128)] < ftarget and have[0] > 0:
            todo = list(range(max(have[0] - 3, 0), have[0]))
        elif seen[(have[-1], 128)] >= ftarget and have[-1] < 15:
            todo = list(range(have[-1] + 1, min(have[-1] + 4, 16)))
        else:
            todo = []
    bands = sorted(c for c, f in seen if f == 128)
    coarse = next((c for c in reversed(bands) if seen[(c, 128)] >= ftarget), bands[0])
    tried = set()
    while True:
        tried.add(coarse)
        if (coarse, 128) not in seen:
            seen.update(_measure(env, [(coarse, 128)], f"band{coarse}", vbn, fguess, state))
        seen.update(_measure(env, [(coarse, k) for k in FINE_POINTS], f"fine{coarse}", vbn, fguess, state))
        known = {k: seen[(coarse, k)] for k in sorted(FINE_POINTS + (128,))}
        x = _fine_code(known, ftarget)
        code = int(round(x))
        if code > ring.FINE_HI and coarse < 15 and coarse + 1 not in tried:
            coarse += 1
        elif code < ring.FINE_LO and coarse > 0 and coarse - 1 not in tried:
            coarse -= 1
        else:
            return coarse, code, known


def _fine_code(known, ftarget):
    """Fractional fine code where f = ftarget, the period linear between the known codes;
    0 or 255 beyond the band's ends."""
    codes = sorted(known)
    if any(known[hi] >= known[lo] for lo, hi in zip(codes, codes[1:])):
        raise common.SimError(f"buffer: frequency not monotonic in the fine code: {known}")
    if ftarget >= known[codes[0]]:
        return float(codes[0])
    if ftarget <= known[codes[-1]]:
        return float(codes[-1])
    for lo, hi in zip(codes, codes[1:]):
        if known[lo] >= ftarget >= known[hi]:
            return lo + (hi - lo) * (1 / ftarget - 1 / known[lo]) / (1 / known[hi] - 1 / known[lo])
    raise common.SimError(f"buffer: no bracket for {ftarget} in {known}")


def main(env, args):
    ndiv = env.ndiv
    if ndiv not in (28, 32):
        raise common.SimError(f"N={ndiv} is not allowed: N is 28 or 32")
    ftarget = ndiv * FREF
    env = copy.copy(env)
    env.dir = env.dir / f"n{ndiv}"         # the two channels never share a run folder
    env.dir.mkdir(parents=True, exist_ok=True)
    log(f"buffer: corner {env.corner}, {env.temp:g} C, N = {ndiv}, netlist {env.netlist}")
    vbn = ring.vbn_dc(env)
    state = standby_state(env, vbn)
    coarse, fine, known = find_code(env, ftarget, vbn, state)
    log(f"buffer: {ftarget/1e9:.1f} GHz on coarse {coarse}, fine {fine}")
    seeds = list(variation.SEEDS)
    records = {}
    for got in common.side_by_side([lambda g=g: run_copies(env, coarse, fine, vbn, ftarget, g, state)
                                    for g in decks(seeds)]):
        records.update(got)
    start = EN_RISE + SETTLE_CYCLES / ftarget
    try:
        nominal = clock_figures(*records[None], env.vdd, start)
        per_seed = [clock_figures(*records[s], env.vdd, start) for s in seeds]
        low, high, edge = spread(per_seed)
        before = EN_RISE + (SETTLE_CYCLES - COUNT) / ftarget
        drift = max(abs(r["duty"] - clock_figures(*records[s], env.vdd, before)["duty"])
                    for s, r in zip(seeds, per_seed))
    except ValueError as e:
        raise common.SimError(f"buffer: {e}") from None
    for s, r in zip(seeds, per_seed):
        log(f"buffer: seed {s:2d}: duty {100*r['duty']:.2f} %, rise {r['rise']*1e12:.2f} ps, "
            f"fall {r['fall']*1e12:.2f} ps, f {r['f']/1e9:.4f} GHz")
    common.figure("duty_min_pct", 100 * low, "{:.3f}")
    common.figure("duty_max_pct", 100 * high, "{:.3f}")
    common.figure("edge_max_ps", edge * 1e12, "{:.3f}")
    common.figure("duty_settle_pct", 100 * drift, "{:.3f}")   # the last window against the one before
    common.figure("duty_nominal_pct", 100 * nominal["duty"], "{:.3f}")
    common.figure("rise_nominal_ps", nominal["rise"] * 1e12, "{:.3f}")
    common.figure("fall_nominal_ps", nominal["fall"] * 1e12, "{:.3f}")
    common.figure("f_nominal_ghz", nominal["f"] / 1e9, "{:.4f}")
    return 0
