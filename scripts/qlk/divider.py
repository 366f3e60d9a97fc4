import sys
from pathlib import Path

from . import common, refpath

# input points, by count; every point below the reported one passes too (the low ones check that
# the dynamic nodes hold at the slow bands)
FMAX_DIV2_GHZ = [4, 10, 16, 22, 28, 34, 40, 46, 52]          # div2_tspc input
FMAX_DIV78_GHZ = [2, 5, 8, 11, 14, 18, 22, 26, 30, 35, 40]  # div78_tspc input
LOAD_CELLS = ("div2_tspc", "div78_tspc", "div2_iq", "bias_cgm", "qspd")


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def check_cells(env):
    for c in LOAD_CELLS:
        if f".subckt {c} " not in env.netlist_text:
            raise common.SimError(f"cell {c} is not in the netlist {env.netlist}")


def driver(fin_ghz, node="ck"):
    """Ideal pulse with 12 ps edges (less above 16 GHz) into a 3-fin inverter: the div_ck tap."""
    t = 1e-9 / fin_ghz
    tr = min(12e-12, 0.2 * t)
    return (f"Vpin pin 0 pulse(0 {{vdd}} 0 {tr:.4g} {tr:.4g} {0.5 * t - tr:.6g} {t:.6g})\n"
            f"Ndrvp {node} pin vddb vddb pmos_lvt nfin=3\n"
            f"Ndrvn {node} pin 0 0 nmos_lvt nfin=3\n")


# the chain and its loads as pll_analog wires them: the detector, biased by bias_cgm, on the
# quadrature, under the bench's net names (the OTA's gates on the detector's outputs do not reach
# the divider, and its operating point made the deck's fail to converge at ff)
CHAIN = ("div2_tspc", "div78_tspc", "div2_iq")
LOADS = ("bias_cgm", "qspd")
RENAME = {"div_ck": "ck", "d2": "c2", "d16": "c78", "div_en": "en", "n32": "sel"}


def neighbours(env):
    """pll_analog's divider chain on the chain's supply and its neighbours on the bench's, the
    detector's reference inputs driven by ideal 250 MHz quadrature, the logic's pins on DIV_I and
    DIV_Q."""
    supply = dict({c: "vdd" for c in CHAIN}, **{c: "vddb" for c in LOADS})
    t = 4e-9
    ref = []
    for k, (name, inverse) in enumerate((("refck", 0), ("rib", 1), ("rq", 0), ("rqb", 1))):
        td = (k // 2) * t / 4 + (t / 2 if inverse else 0.0)
        ref.append(f"V{name} {name} 0 pulse(0 {{vdd}} {td:.4g} 10p 10p {t / 2 - 10e-12:.6g} {t:.6g})")
    return (refpath.neighbours(refpath.PARENT.read_text(), CHAIN + LOADS, supply, RENAME)
            + "\n".join(ref) + "\n" + refpath.LOGIC_PINS
            + "XPdi vddb 0 divi qlk_data_pin\nXPdq vddb 0 divq qlk_data_pin\n" + refpath.NODESET + "\n")


def run_wave(env, name, body, tstop, step, nodes):
    """Run a transient and return (time list, dict node -> list); SimError if it fails."""
    data = f"{name}.dat"
    vecs = " ".join(f"v({n})" if n != "ivdd" else "i(vdd_chain)" for n in nodes)
    deck = (common.deck_head(env, f"divider bench: {name}") + "Vdd_chain vdd 0 {vdd}\nVddb vddb 0 {vdd}\n"
            + body + ".option method=trap\n"
            f".tran {step:.4g} {tstop:.6g} 0 {step:.4g}\n"
            ".control\nrun\n"
            f"wrdata {data} {vecs}\n"
            "rusage\n"
            ".endc\n.end\n")
    common.run_ngspice(deck, env.dir, name)
    f = Path(env.dir) / data
    if not f.exists():
        raise common.SimError(f"{name}: no waveform written")
    t, cols = [], {n: [] for n in nodes}
    for line in f.read_text().split("\n"):
        p = line.split()
        if len(p) != 2 * len(nodes):
            continue
        try:
            v = [float(x) for x in p]
        except ValueError:
            continue
        t.append(v[0])
        for i, n in enumerate(nodes):
            cols[n].append(v[2 * i + 1])
    if not t or t[-1] < 0.999 * tstop:
        raise common.SimError(f"{name}: waveform incomplete ({t[-1] if t else 0:.3g} of {tstop:.3g} s)")
    return t, cols


def crossings(t, v, level, sense):
    """Times where v crosses level, rising (sense=+1) or falling (-1), linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if sense > 0 and a < 0 <= b or sense < 0 and a > 0 >= b:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def edges(t, v, vdd, t0=0.0, t1=None):
    t1 = t[-1] if t1 is None else t1
    r = [x for x in crossings(t, v, vdd / 2, +1) if t0 <= x <= t1]
    f = [x for x in crossings(t, v, vdd / 2, -1) if t0 <= x <= t1]
    return r, f


def duty(rise, fall, name, ncyc):
    """Mean duty (%) and period over the last ncyc whole cycles (rise to rise)."""
    if len(rise) < ncyc + 1:
        raise common.SimError(f"{name}: {len(rise)} rising edges, {ncyc + 1} needed")
    rs = rise[-(ncyc + 1):]
    hi = []
    for a, b in zip(rs[:-1], rs[1:]):
        fs = [x for x in fall if a < x < b]
        if len(fs) != 1:
            raise common.SimError(f"{name}: {len(fs)} falling edges in one period")
        hi.append((fs[0] - a) / (b - a))
    per = (rs[-1] - rs[0]) / ncyc
    return 100.0 * sum(hi) / len(hi), per


def nearest(x, ts):
    return min(ts, key=lambda y: abs(y - x)) if ts else None


def chain_body(env, fin_ghz, sel, en_src):
    return driver(fin_ghz) + f"Vsel sel 0 {'{vdd}' if sel else 0}\n" + en_src + neighbours(env)


NODES = ["ck", "c2", "c78", "divi", "divib", "divq", "divqb", "ivdd"]


def chain_figures(env, ndiv, t, w, t0, t1, label):
    """Duties, I/Q error and complement skew over [t0, t1] of a chain run."""
    vdd = env.vdd
    tout = ndiv * 1e-9 / (7.0 if ndiv == 28 else 8.0)
    r2, f2 = edges(t, w["c2"], vdd, t0, t1)
    d2, p2 = duty(r2, f2, f"{label} div2 q", max(1, len(r2) - 1))
    r78, f78 = edges(t, w["c78"], vdd, t0, t1)
    d78, p78 = duty(r78, f78, f"{label} div78 q", max(1, len(r78) - 1))
    ri, fi = edges(t, w["divi"], vdd, t0, t1)
    rq, fq = edges(t, w["divq"], vdd, t0, t1)
    rib, fib = edges(t, w["divib"], vdd, t0, t1)
    rqb, fqb = edges(t, w["divqb"], vdd, t0, t1)
    di, pi = duty(ri, fi, f"{label} divi", max(1, len(ri) - 1))
    if abs(pi - tout) > 0.01 * tout:
        raise common.SimError(f"{label}: divi period {pi * 1e9:.4f} ns, expected {tout * 1e9:.4f} ns")
    iq = []
    for x in ri:
        q = [y for y in rq if x < y < x + 0.5 * tout]
        if len(q) == 1:
            iq.append(q[0] - x - tout / 4)
    if not iq:
        raise common.SimError(f"{label}: no divq rising edge within half a period after divi's")
    skew = []
    for a, b in ((ri, fib), (fi, rib), (rq, fqb), (fq, rqb)):
        for x in a:
            y = nearest(x, b)
            if y is None or abs(y - x) > 0.1 * tout:
                raise common.SimError(f"{label}: a complement edge is missing")
            skew.append(y - x)
    log(f"{label}: div2 duty {d2:.3f} % (period {p2 * 1e12:.2f} ps), div78 duty {d78:.4f} % "
        f"(period {p78 * 1e12:.1f} ps), divi duty {di:.3f} %, I/Q {[round(x * 1e12, 2) for x in iq]} ps, "
        f"complement skews {min(skew) * 1e12:.2f}..{max(skew) * 1e12:.2f} ps")
    return d2, d78, sum(iq) / len(iq), max(abs(s) for s in skew)


def avg_power(t, i, vdd, t0, t1):
    e = 0.0
    for k in range(1, len(t)):
        if t[k] <= t0 or t[k - 1] >= t1:
            continue
        a, b = max(t[k - 1], t0), min(t[k], t1)
        e += 0.5 * (i[k - 1] + i[k]) * (b - a)
    return -vdd * e / (t1 - t0)


def run_chain(env, ndiv, restart=False):
    fin = 7.0 if ndiv == 28 else 8.0
    tout = ndiv * 1e-9 / fin
    t_on = 0.2e-9                                   # en low first: the preset state
    t_meas0 = t_on + 1.5 * tout                     # div2_iq settles within its first cycle
    t_meas1 = t_on + 3.5 * tout
    if restart:
        t_off, t_back = t_meas1, t_meas1 + 2.0e-9   # standby with the input running
        tstop = t_back + 3.2 * tout
        en = (f"Ven en 0 pwl(0 0 {t_on:.6g} 0 {t_on + 10e-12:.6g} {{vdd}} {t_off:.6g} {{vdd}} "
              f"{t_off + 10e-12:.6g} 0 {t_back:.6g} 0 {t_back + 10e-12:.6g} {{vdd}})\n")
    else:
        tstop = t_meas1
        en = f"Ven en 0 pwl(0 0 {t_on:.6g} 0 {t_on + 10e-12:.6g} {{vdd}})\n"
    step = min(1e-12, 1e-9 / fin / 100)
    t, w = run_wave(env, f"chain_n{ndiv}", chain_body(env, fin, ndiv == 32, en), tstop, step, NODES)
    figs = chain_figures(env, ndiv, t, w, t_meas0, t_meas1, f"N={ndiv}")
    # the clock input's gate charge is the driver's, as it is out_buf's in the loop
    p = avg_power(t, w["ivdd"], env.vdd, t_meas1 - 2 * tout, t_meas1)
    ok = None
    if restart:
        vdd = env.vdd
        # stopped: no edge of div2's q from 0.5 ns after en fell until en rises again
        r2, f2 = edges(t, w["c2"], vdd, t_off + 0.5e-9, t_back)
        stopped = not r2 and not f2
        # restarted: divi period N/fin and Q a quarter period behind I over the cycles after
        ri, fi = edges(t, w["divi"], vdd, t_back, tstop)
        rq, _ = edges(t, w["divq"], vdd, t_back, tstop)
        per = [b - a for a, b in zip(ri[:-1], ri[1:])]
        good_per = len(per) >= 2 and all(abs(x - tout) < 0.01 * tout for x in per)
        iq_ok = all(any(abs(y - x - tout / 4) < 0.05 * tout for y in rq) for x in ri if x + 0.5 * tout < tstop)
        ok = 1 if (stopped and good_per and iq_ok) else 0
        log(f"restart: stopped={stopped} periods after en={[round(x * 1e9, 4) for x in per]} ns iq_ok={iq_ok}")
    return figs, p, ok


def divides(t, v, vdd, tin, ratio, t0, name):
    """True when v, after t0, has rising edges exactly every ratio input periods."""
    r, f = edges(t, v, vdd, t0)
    if len(r) < 3:
        return False
    per = [b - a for a, b in zip(r[:-1], r[1:])]
    ok = all(abs(x - ratio * tin) < 0.25 * tin for x in per) and len(f) >= len(r) - 1 \
        and full_swing(t, v, vdd, t0)
    log(f"  {name}: {len(r)} rising edges, periods {min(per) / tin:.3f}..{max(per) / tin:.3f} input periods -> {ok}")
    return ok


def full_swing(t, v, vdd, t0):
    late = [x for x, y in zip(v, t) if y >= t0]
    return min(late) < 0.05 * vdd and max(late) > 0.95 * vdd


def fmax_div2(env):
    best = None
    for f in FMAX_DIV2_GHZ:
        tin = 1e-9 / f
        body = (driver(f) + "Ven en 0 pwl(0 0 50p 0 60p {vdd})\nVsel sel 0 {vdd}\n"
                "Xd2 vdd 0 ck en c2 div2_tspc\nXd78 vdd 0 c2 sel en c78 div78_tspc\n")
        t, w = run_wave(env, f"fmax_div2_{f}g", body, 62 * tin, min(2e-12, tin / 50), ["ck", "c2", "c78"])
        if not full_swing(t, w["ck"], env.vdd, 8 * tin):
            log(f"  the bench's driver no longer swings fully at {f} GHz: f_max is at least {best} GHz")
            break
        ok = divides(t, w["c2"], env.vdd, tin, 2, 8 * tin, f"div2_tspc at {f} GHz") and \
            divides(t, w["c78"], env.vdd, tin, 16, 8 * tin, f"  and div78_tspc /8 after it")
        if not ok:
            break
        best = f
    if best is None:
        raise common.SimError(f"div2_tspc does not divide at the lowest point tried ({FMAX_DIV2_GHZ[0]} GHz)")
    if best == FMAX_DIV2_GHZ[-1]:
        log(f"  every point passed: div2_tspc f_max is at least {best} GHz")
    return best


def fmax_div78(env):
    """Both ratios, each instance from its own driver (3 fins, as div2_tspc's output stage), each
    output loaded by div2_iq's clock input (an inverter of 1 + 1 fins) and 0.5 fF of wire."""
    best = None
    for f in FMAX_DIV78_GHZ:
        tin = 1e-9 / f
        body = (driver(f) + "Ndrv2p ck2 pin vddb vddb pmos_lvt nfin=3\nNdrv2n ck2 pin 0 0 nmos_lvt nfin=3\n"
                "Ven en 0 pwl(0 0 50p 0 60p {vdd})\nVs1 s1 0 {vdd}\nVs0 s0 0 0\n"
                "X8 vdd 0 ck s1 en c8 div78_tspc\nX7 vdd 0 ck2 s0 en c7 div78_tspc\n"
                "Nl8p l8 c8 vddb vddb pmos_lvt nfin=1\nNl8n l8 c8 0 0 nmos_lvt nfin=1\nCl8 c8 0 0.5f\n"
                "Nl7p l7 c7 vddb vddb pmos_lvt nfin=1\nNl7n l7 c7 0 0 nmos_lvt nfin=1\nCl7 c7 0 0.5f\n")
        t, w = run_wave(env, f"fmax_div78_{f}g", body, 44 * tin, min(2e-12, tin / 50), ["ck", "c8", "c7"])
        if not full_swing(t, w["ck"], env.vdd, 10 * tin):
            log(f"  the bench's driver no longer swings fully at {f} GHz: f_max is at least {best} GHz")
            break
        ok8 = divides(t, w["c8"], env.vdd, tin, 8, 10 * tin, f"div78_tspc /8 at {f} GHz")
        ok7 = divides(t, w["c7"], env.vdd, tin, 7, 10 * tin, f"div78_tspc /7 at {f} GHz")
        if not (ok8 and ok7):
            break
        best = f
    if best is None:
        raise common.SimError(f"div78_tspc does not divide at the lowest point tried ({FMAX_DIV78_GHZ[0]} GHz)")
    if best == FMAX_DIV78_GHZ[-1]:
        log(f"  every point passed: div78_tspc f_max is at least {best} GHz")
    return best


def main(env, args):
    check_cells(env)
    # four independent runs or searches side by side; each search keeps its own order
    chain28, chain32, fmax2, fmax78 = common.side_by_side(
        [lambda: run_chain(env, 28), lambda: run_chain(env, 32, restart=True),
         lambda: fmax_div2(env), lambda: fmax_div78(env)])
    (d2_28, d78_28, iq28, sk28), _, _ = chain28
    (_, d78_32, iq32, sk32), p32, ok = chain32
    common.figure("div2_duty_pct", d2_28)
    common.figure("div78_duty_n28_pct", d78_28)
    common.figure("div78_duty_n32_pct", d78_32)
    common.figure("iq_error_n28_ps", iq28 * 1e12)
    common.figure("iq_error_n32_ps", iq32 * 1e12)
    common.figure("compl_skew_ps", max(sk28, sk32) * 1e12)
    common.figure("div_power_mw", p32 * 1e3)
    common.figure("div_restart_ok", ok, "{:d}")
    common.figure("div2_fmax_ghz", fmax2)
    common.figure("div78_fmax_ghz", fmax78)
    return 0
