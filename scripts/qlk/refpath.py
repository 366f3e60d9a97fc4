import sys

from . import common

F_REF = 250e6
T_REF = 1.0 / F_REF
SETTLE = 10          # reference cycles before the measurement
MEASURE = 2          # reference cycles measured
RAMP = 4             # reference cycles of amplitude ramp
VOC = 0.632          # open-circuit peak of 0 dBm available from 50 ohm
STEP = 1e-12         # max time step: ~1/5 of the fastest (ff) output edge; 2 ps stopped at ff (design notes)
PARENT = common.ROOT / "spice" / "pll_analog.sp"

# figure name -> the bench's node (pll_analog's net names)
NODES = {"ri": "refck", "rib": "rib", "rq": "rq", "rqb": "rqb", "rl": "refck_late", "rlb": "rlb",
         "vmid": "vmid", "i(vsref)": "i(vsref)"}
SIGNALS = list(NODES)
# every cell on a reference-path output or on VMID in pll_analog
NEIGHBOURS = ("ref_ppf", "ref_buf", "bias_cgm", "qspd", "ota", "loop_filter", "cmp_sa")
REFERENCE_CELLS = ("ref_ppf", "ref_buf")
NODESET = ".nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35"


def parent_instances(text):
    """pll_analog's instances, continuation lines joined: a list of (name, nodes, cell)."""
    body, inside, header = [], False, False
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        low = line.strip().lower()
        if low.startswith(".subckt pll_analog "):
            inside = header = True
            continue
        if inside and low.startswith(".ends"):
            break
        if not inside or not low or low.startswith("*"):
            continue
        if header and low.startswith("+"):
            continue
        header = False
        if low.startswith("+"):
            if not body:
                raise common.SimError("pll_analog: a continuation line with nothing to continue")
            body[-1] += " " + line.strip()[1:]
        else:
            body.append(line.strip())
    if not inside or not body:
        raise common.SimError("no pll_analog subcircuit with instances in the parent netlist")
    out = []
    for line in body:
        p = line.split()
        if not p[0].lower().startswith("x") or len(p) < 4:
            raise common.SimError(f"pll_analog: unexpected line '{line}' (a parent holds instances only)")
        out.append((p[0], p[1:-1], p[-1]))
    return out


def neighbours(text, cells, supply=None, rename=None):
    """pll_analog's instance lines of the given cells for a bench's top level: vss is ground,
    supply maps a cell to its own vdd node and rename a net to the bench's name. Each cell must be
    there."""
    supply, rename = supply or {}, rename or {}
    inst = parent_instances(text)
    missing = [c for c in cells if c not in {cell for _, _, cell in inst}]
    if missing:
        raise common.SimError(f"pll_analog has no instance of {', '.join(missing)}")
    lines = []
    for name, nodes, cell in inst:
        if cell not in cells:
            continue
        nodes = ["0" if n == "vss" else supply.get(cell, n) if n == "vdd" else rename.get(n, n) for n in nodes]
        lines.append(" ".join([name] + nodes + [cell]))
    return "\n".join(lines) + "\n"


LOGIC_PINS = """* the logic's inputs: one pin of a DFFHQNx1 each (clock 2 + 2 fins, data 3 + 3), the first
* gate of the synthesised logic on each net, and its wire
.subckt qlk_clock_pin vdd vss g
Nn o g vss vss nmos_lvt nfin=2
Np o g vdd vdd pmos_lvt nfin=2
Cw g vss {cwire}
.ends qlk_clock_pin
.subckt qlk_data_pin vdd vss g
Nn o g vss vss nmos_lvt nfin=3
Np o g vdd vdd pmos_lvt nfin=3
Cw g vss {cwire}
.ends qlk_data_pin
"""


def deck(env, preset=None):
    """The bench's transient; preset: node -> volts, its start (uic), from start_point(). Without
    it the deck is the operating-point run that finds them, with no comparator (see start_point)."""
    t_stop = (SETTLE + MEASURE) * T_REF
    t_ramp = RAMP * T_REF
    cells = NEIGHBOURS if preset is not None else tuple(c for c in NEIGHBOURS if c != "cmp_sa")
    parts = neighbours(PARENT.read_text(), cells, {c: "vdd_ref" for c in REFERENCE_CELLS})
    if preset is None:
        # each buffer's output pair is a latch at its trip point: the operating point needs a side
        analysis = "op\nprint all\nrusage"
        start = NODESET + " v(refck)=0 v(rib)={vdd} v(rq)=0 v(rqb)={vdd} v(refck_late)=0 v(rlb)={vdd}"
    else:
        analysis = (f"tran 1p {t_stop:g} 0 {STEP:g} uic\n{common.END_MARK}\nset wr_singlescale\nset wr_vecnames\n"
                    f"wrdata refpath.dat {' '.join(NODES[s] if s.startswith('i(') else 'v(%s)' % NODES[s] for s in SIGNALS)}")
        start = ".ic " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(preset.items()))
    return common.deck_head(env, "meiri-quadlock reference path and VMID with pll_analog's neighbours") + f"""
* supplies: the reference path's supply runs through Vsref to measure its power
Vdd vdd 0 {{vdd}}
Vsref vdd vdd_ref 0
* reference: 0 dBm available from 50 ohm, amplitude raised over {RAMP} cycles, so that the
* coupling capacitors start without the offset of a sine switched on at full amplitude
Bsrc src 0 V = {VOC}*sin(2*pi*{F_REF:g}*time)*(time < {t_ramp:g} ? 0.5*(1-cos(pi*time/{t_ramp:g})) : 1)
Rsrc src ref 50
* pll_analog's reference path, bias, detector, OTA, loop filter and comparator
{parts}* the divider in lock: DIV_I on REF_I and DIV_Q on REF_Q, copies that load nothing
Edi divi 0 refck 0 1
Edib divib 0 rib 0 1
Edq divq 0 rq 0 1
Edqb divqb 0 rqb 0 1
* the logic's controls in lock: OTA on, N = 32, VCTRL free
Vota ota_en 0 {{vdd}}
Vn32 n32 0 {{vdd}}
Vpark park 0 0
{LOGIC_PINS}XPck vdd 0 refck qlk_clock_pin
XPcl vdd 0 refck_late qlk_clock_pin
XPup vdd 0 up qlk_data_pin
{start}
.option method=trap
.control
{analysis}
.endc
.end
"""


def start_point(env):
    """Every node's operating point, to start the transient from (uic). The comparator is left out
    of this run: with the reference at rest every ref_buf sits at its trip point, and the clocked
    comparator's operating point does not converge (its nodes start at 0 V and settle within the
    first cycles). The ref_bufs' self-bias (Rf*Cf = 10 ns) and the replica of the loop filter
    (56 ns) start settled."""
    log = common.run_ngspice(deck(env), env.dir, "refpath_op")
    # the supplies too: uic takes every node without a value as 0 V, which would charge vbp's and
    # VREF_LF's decoupling to vdd by the whole supply
    found = {k: v for k, v in common.parse_meas(log).items() if v is not None and "#" not in k}
    for n in ("vbn", "vmid", "xbi.g1", "vref_lf"):
        if n not in found:
            raise common.SimError(f"refpath operating point: no value for {n}")
    if found["vbn"] < 0.2:
        raise common.SimError(f"refpath operating point: bias_cgm's vbn is {found['vbn']:.3f} V, the bias is not running")
    return found


def load(path):
    lines = path.read_text().split("\n")
    cols = lines[0].split()
    data = [[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]
    if len(cols) != len(SIGNALS) + 1 or len(data) < 100:
        raise common.SimError(f"{path}: {len(data)} rows of {cols}, expected time and {SIGNALS}")
    t = [r[0] for r in data]
    return t, {s: [r[i + 1] for r in data] for i, s in enumerate(SIGNALS)}


def crossings(t, y, level, rising, t0, t1):
    """Linearly interpolated crossings of `level` in [t0, t1)."""
    out = []
    for i in range(len(t) - 1):
        if t[i + 1] < t0 or t[i] >= t1:
            continue
        a, b = y[i] - level, y[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            tc = t[i] + (t[i + 1] - t[i]) * a / (a - b)
            if t0 <= tc < t1:
                out.append(tc)
    return out


def one(t, y, level, rising, t0, name):
    c = crossings(t, y, level, rising, t0, t0 + T_REF)
    if len(c) != 1:
        raise common.SimError(f"{name}: {len(c)} {'rising' if rising else 'falling'} crossings "
                              f"in the cycle from {t0*1e9:.1f} ns (expected 1)")
    return c[0]


def wrap(x):
    """x mod T, into (-T/2, T/2]."""
    x = x % T_REF
    return x - T_REF if x > T_REF / 2 else x


def centre(rise, fall):
    """A pulse's centre, the mean of its rise and the fall after it: the phase of its fundamental,
    which is what the detector's XORs weigh. fall may be the one before rise in the same window."""
    return rise + ((fall - rise) % T_REF) / 2


def main(env, args):
    common.run_ngspice(deck(env, start_point(env)), env.dir, "refpath", tstop=(SETTLE + MEASURE) * T_REF)
    t, v = load(env.dir / "refpath.dat")
    if t[-1] < (SETTLE + MEASURE) * T_REF * 0.999:
        raise common.SimError(f"refpath run stopped at {t[-1]*1e9:.2f} ns")
    mid = env.vdd / 2
    skew = {"i": 0.0, "q": 0.0}
    skew_edge = {"i": 0.0, "q": 0.0}
    duty = {"i": [], "q": []}
    iq = []
    rise, centres = {}, {}
    for k in range(SETTLE, SETTLE + MEASURE):
        t0 = k * T_REF
        r = {n: one(t, v[n], mid, True, t0, n) for n in ("ri", "rib", "rq", "rqb", "rl")}
        f = {n: one(t, v[n], mid, False, t0, n) for n in ("ri", "rib", "rq", "rqb")}
        c = {n: centre(r[n], f[n]) for n in f}
        for p, o, ob in (("i", "ri", "rib"), ("q", "rq", "rqb")):
            # outb's centre half a period from out's; the rising-edge figure: outb's falling
            # crossing minus out's rising crossing, and the other edge
            skew[p] = max(skew[p], abs(wrap(c[ob] - c[o] - T_REF / 2)))
            skew_edge[p] = max(skew_edge[p], abs(wrap(f[ob] - r[o])), abs(wrap(r[ob] - f[o])))
            duty[p].append(((f[o] - r[o]) % T_REF) / T_REF * 100.0)
        iq.append(wrap(c["rq"] - c["ri"] - T_REF / 4))
        rise = {n: (r[n] - t0) for n in r}
        centres = {n: (c[n] - t0) % T_REF for n in ("ri", "rq")}
    iq_error = sum(iq) / len(iq)
    iq_error_rise = wrap(rise["rq"] - rise["ri"] - T_REF / 4)
    # VMID and power over the whole measured cycles
    ta, tb = SETTLE * T_REF, (SETTLE + MEASURE) * T_REF
    idx = [i for i, x in enumerate(t) if ta <= x <= tb]
    vm = [v["vmid"][i] for i in idx]
    vmid_pp = max(vm) - min(vm)
    cur = v["i(vsref)"]
    q = sum((t[i + 1] - t[i]) * (cur[i] + cur[i + 1]) / 2 for i in idx[:-1])
    p_ref = env.vdd * q / (t[idx[-1]] - t[idx[0]])
    print(f"refpath: corner {env.corner}, vdd {env.vdd}, temp {env.temp}; mean VMID {sum(vm)/len(vm):.5f} V", file=sys.stderr)
    for n in ("ri", "rq", "rib", "rqb", "rl"):
        common.figure(f"{n}_rise_ps", rise[n] * 1e12)
    for n in ("ri", "rq"):
        common.figure(f"{n}_centre_ps", centres[n] * 1e12)
    common.figure("iq_error_ps", iq_error * 1e12)
    common.figure("skew_i_ps", skew["i"] * 1e12)
    common.figure("skew_q_ps", skew["q"] * 1e12)
    # the rising-edge figures the rows read before, read by no row
    common.figure("iq_error_rise_ps", iq_error_rise * 1e12)
    common.figure("skew_i_edge_ps", skew_edge["i"] * 1e12)
    common.figure("skew_q_edge_ps", skew_edge["q"] * 1e12)
    common.figure("duty_i_pct", sum(duty["i"]) / len(duty["i"]))
    common.figure("duty_q_pct", sum(duty["q"]) / len(duty["q"]))
    common.figure("vmid_ripple_mv", vmid_pp * 1e3)
    common.figure("ref_power_mw", p_ref * 1e3)
    return 0
