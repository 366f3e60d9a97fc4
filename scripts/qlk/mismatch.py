import math
import re
import sys
from pathlib import Path

import numpy as np

from . import common, variation

CELLS = ["qspd", "ota", "cmp_sa", "bias_cgm", "ref_buf", "div2_iq"]
NEIGHBOURS = ["ref_ppf", "loop_filter"]
F_REF = 250e6
T = 1 / F_REF
OTA_SPAN = 0.12          # V: 10 sigma of the offset; the transfer is near linear there, so 6 mV steps
OTA_STEP = 6e-3
OTA_TEMPS = (0, 100)
OTA_A_DECK = 1           # copies a deck: a copy's time grows with its deck's size (doc/design-notes.md)


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def ports(text, cell):
    """Port names of a subcircuit (its .subckt line and continuations, before any params)."""
    st = variation.subcircuits(text).get(cell.lower())
    if st is None:
        raise common.SimError(f"cell {cell} is not in the netlist")
    words = " ".join(ln.strip().lstrip("+") for ln in st[0]).split()[2:]
    return [w.lower() for w in words if "=" not in w and w.lower() != "params:"]


def instance(text, name, cell, nets, model=None):
    """An X line for `cell` (or its copy `model`) that wires each port by its name through `nets`."""
    out = []
    for p in ports(text, cell):
        if p not in nets:
            raise common.SimError(f"{cell}: port '{p}' is not one this bench knows how to wire")
        out.append(nets[p])
    return f"X{name} " + " ".join(out) + f" {model or cell}"


def copies(text, cell, seeds, instance_no=0):
    """The varied copies of one cell for the seeds: suffix _s<seed> (_s<seed>i<n> for another instance)."""
    out = []
    for s in seeds:
        seed = s if instance_no == 0 else [s, instance_no]
        out.append(variation.vary(text, CELLS, seed, suffix(s, instance_no), only=[cell]))
    return "".join(out)


def suffix(seed, instance_no=0):
    return f"_s{seed}" + (f"i{instance_no}" if instance_no else "")


def groups(tags, size):
    """The copies `size` a deck, in order."""
    if size < 1:
        raise common.SimError(f"{size} copies a deck")
    tags = list(tags)
    return [tags[i:i + size] for i in range(0, len(tags), size)]


def joined(parts):
    """One dict from the decks' dicts, each copy once."""
    out = {}
    for d in parts:
        if set(d) & set(out):
            raise common.SimError(f"copies {sorted(set(d) & set(out))} in two decks")
        out.update(d)
    return out


def copy_starts(op, tags, tag=0):
    """Start values for a deck of copies from one copy's operating point `op` (node -> volts): a
    node of copy `tag` (its name ends in _<tag> or holds _<tag>.) once under each name in `tags`,
    a shared node as it is; device-internal nodes (with '#') are left out."""
    own = re.compile(rf"_{re.escape(str(tag))}(\.|$)")
    out = {}
    for k, v in op.items():
        if "#" in k:
            continue
        if own.search(k):
            for t in tags:
                out[own.sub(lambda m: f"_{t}{m.group(1)}", k)] = v
        else:
            out[k] = v
    return out


def card(keyword, values):
    """A .nodeset or .ic card, eight nodes a line."""
    if not values:
        raise common.SimError(f"{keyword} with no nodes")
    items = [f"v({k})={v:.9g}" for k, v in sorted(values.items())]
    return "\n".join(("+ " if i else f"{keyword} ") + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def zero_crossing(x, y):
    """The x where y crosses zero (linear between points); SimError when it does not, or twice."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    s = np.sign(y)
    idx = np.nonzero(s[:-1] * s[1:] <= 0)[0]
    idx = [i for i in idx if not (y[i] == 0 and y[i + 1] == 0)]
    if len(idx) == 0:
        raise common.SimError(f"no zero crossing in [{x[0]:.4g}, {x[-1]:.4g}]")
    first = {round(float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])) if y[i + 1] != y[i] else float(x[i]), 12)
             for i in idx}
    if max(first) - min(first) > 2 * abs(x[1] - x[0]):
        raise common.SimError(f"several zero crossings: {sorted(first)}")
    i = idx[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])) if y[i + 1] != y[i] else float(x[i])


def three_sigma(values):
    """|mean| + 3 sigma (sample standard deviation) of the values."""
    v = np.asarray(values, float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise common.SimError(f"statistic of {v.size} values, or a value that is not finite")
    return abs(float(np.mean(v))) + 3 * float(np.std(v, ddof=1))


def read_table(path, ncols):
    """Rows of floats from a wrdata file with `ncols` columns; SimError when short or garbled."""
    return common.read_table(path, ncols)


def ota_temps(env, temps=OTA_TEMPS):
    """The corner's temperature and the others of `temps`, each once, in that order."""
    return [env.temp] + [float(t) for t in temps if float(t) != env.temp]


def ota_offsets(env, seeds, gsels=(1, 0), temps=OTA_TEMPS, size=None):
    """Input offsets (V) of the nominal OTA and of each seed's copy, the resistance (ohm) seen at
    VCTRL (loop_filter with the OTA on) and the OTA-to-VCTRL gain (V/V):
    {(gsel, temp): (array, r_seen, gain)}, each temperature of ota_temps() once.

    Output held at vdd/2 (VREF_LF, where the integral path holds VCTRL), inn on bias_cgm's VMID
    (the detector's outputs rest there), the offset is inp - inn at zero output current.  The
    copies run `size` (OTA_A_DECK) a deck, each deck with its own bias_cgm, the decks side by side;
    the nominal's deck also holds the filter."""
    text = env.netlist_text
    shared = ["Vdd vdd 0 {vdd}", "Vref vref 0 {vdd/2}",
              instance(text, "b", "bias_cgm", {"vdd": "vdd", "vss": "0", "en": "vdd", "vbn": "vbn",
                                              "vbp": "vbp", "vbias": "vbias", "vmid": "vmid"}),
              f"Vd vd 0 {-OTA_SPAN}", "Ep inp vmid vd 0 1"]
    # the filter's resistance seen at VCTRL with the OTA on: nominal OTA into loop_filter
    filt = [instance(text, "of", "ota", {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "vmid", "en": "vdd",
                                          "gsel": "gsel", "vbias": "vbias", "out": "lfin"}),
            "Vpark park 0 0",
            instance(text, "lf", "loop_filter", {"vdd": "vdd", "vss": "0", "in": "lfin", "park": "park",
                                                  "vmid": "vlf_ref", "vref": "vlf_ref", "vref_lf": "vlf_ref",
                                                  "vctrl": "vctrl"}),
            "Elf dlf 0 vctrl vlf_ref 1"]
    tags = [0] + list(seeds)
    decks = groups(tags, OTA_A_DECK if size is None else size)
    here = ota_temps(env, temps)
    cases = [(g, t) for g in gsels for t in here]

    def unit(s):
        return [instance(text, f"o_{s}", "ota", {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "vmid",
                                                  "en": "vdd", "gsel": "gsel", "vbias": "vbias",
                                                  "out": f"o_{s}"}, f"ota{suffix(s)}" if s else "ota"),
                f"Vo_{s} o_{s} vref 0"]

    # every sweep's first point from the nominal copy's at that gsel: from scratch it took
    # dynamic gmin stepping, most of the run's time
    folder = Path(env.dir) / "mismatch_ota"
    ops = {g: run_op(env, "\n".join(shared + filt + [f"Vgsel gsel 0 {env.vdd if g else 0}"] + unit(0)),
                     f"ota_nominal_g{g}") for g in gsels}

    def run(g, n, group):
        with_filter = 0 in group
        start = copy_starts(ops[g], group)
        if not with_filter:
            start = {k: v for k, v in start.items() if not filter_node(k)}
        lines = [common.deck_head(env, "mismatch: OTA input offset").rstrip(),
                 copies(text, "ota", [s for s in group if s])]
        lines += shared + (filt if with_filter else []) + [f"Vgsel gsel 0 {env.vdd if g else 0}"]
        for s in group:
            lines += unit(s)
        lines.append(card(".nodeset", start))
        ctl = [".control", "set wr_singlescale"]
        for t in here:
            ctl.append(f"option temp={t:g}")
            ctl.append(f"dc vd {-OTA_SPAN} {OTA_SPAN} {OTA_STEP}")
            ctl.append(f"wrdata ota_{cases.index((g, t))}_{n}.dat " + " ".join(f"i(vo_{s})" for s in group)
                       + (" v(dlf)" if with_filter else ""))
        ctl += ["rusage", ".endc", ".end", ""]
        common.run_ngspice("\n".join(lines + ctl), folder, f"ota_g{g}_{n}")

    common.side_by_side([lambda g=g, n=n, group=group: run(g, n, group)
                         for g in gsels for n, group in enumerate(decks)])
    out = {}
    for k, case in enumerate(cases):
        tabs = [read_table(folder / f"ota_{k}_{n}.dat", 1 + len(group) + (0 in group))
                for n, group in enumerate(decks)]
        x = tabs[0][:, 0]
        if any(len(t) != len(x) or not np.allclose(t[:, 0], x, rtol=0, atol=1e-9) for t in tabs):
            raise common.SimError(f"OTA sweeps of case {case} on different points")
        offs = np.array([zero_crossing(x, t[:, j + 1]) for t, group in zip(tabs, decks) for j in range(len(group))])
        # resistance seen at VCTRL: filter voltage over the nominal OTA's short-circuit current
        near = np.abs(x - offs[0]) <= 2.5 * OTA_STEP
        g_lf = np.polyfit(x[near], tabs[0][near, -1], 1)[0]
        g_sc = np.polyfit(x[near], tabs[0][near, 1], 1)[0]
        if g_lf <= 0 or g_sc <= 0:
            raise common.SimError(f"OTA the wrong way round: {g_lf:.4g} V/V into the filter, {g_sc:.4g} A/V")
        out[case] = (offs, g_lf / g_sc, g_lf)
    return out


FILTER_NETS = ("lfin", "park", "vlf_ref", "vctrl", "dlf")


def filter_node(name):
    """True for a node of the OTA bench's filter part (its OTA xof, loop_filter xlf and their nets)."""
    return name.startswith(("xof.", "xlf.")) or name in FILTER_NETS


VOC = 0.632              # open-circuit peak of 0 dBm available from 50 ohm
REF_RAMP = 2             # reference cycles of amplitude ramp: the coupling capacitors start at rest
REF_CYCLES = 5           # the last is read; from the 4th to the 5th the weights of N1n and N1p still move
                         # 0.8 and 0.7 ps (their self-bias settles with Rf*Cf = 10 ns), the others < 0.1 ps
DIV_SETTLE = 1           # clock cycles (500 MHz) before the read reference cycle: the next one reads the
                         # same edge offsets to the printed 0.01 ps
REF_A_DECK = 4           # perturbed units a deck, beside the deck's own reference unit
REF_STEP = 2e-12         # largest step: against 1 ps no transistor's edge shift moved by more than the printed 0.1 ps
DIV_STEP = 2e-12
DIV_A_DECK = 1           # copies a deck
SIGS = ["refi", "refib", "refq", "refqb", "divi", "divib", "divq", "divqb"]
TR = 5e-12               # 0-100 % edges of the chains' ideal pulses
LOAD = """.subckt qlk_gate vdd vss g
* one detector input: 4 fins of gate and 0.5 fF of wire
Nn o g vss vss nmos_lvt nfin=2
Np o g vdd vdd pmos_lvt nfin=2
Cw g vss 0.5f
Co o vss 0.1f             $ else o has no capacitance of its own: a 2 ps step stopped there at ff
.ends qlk_gate"""
BIAS = ("vbn", "vbp", "vbias", "vmid")
BIAS_NETS = {"vdd": "vdd", "vss": "0", "en": "vdd", "vbn": "vbn", "vbp": "vbp", "vbias": "vbias", "vmid": "vmid"}


def run_op(env, body, name, options=""):
    """An operating point of `body`: node -> volts (lower case), from 'print all'."""
    deck = "\n".join([common.deck_head(env, f"mismatch: {name}").rstrip(), body, options, ".control", "op",
                      "print all", "rusage", ".endc", ".end", ""])
    log_text = common.run_ngspice(deck, Path(env.dir) / "mismatch_op", name)
    out = {}
    for k, v in re.findall(r"^\s*(?:v\()?([\w.#]+)\)?\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M):
        out[k.lower()] = float(v)
    return out


def ref_unit(text, tag, model, both):
    """One reference unit: a ref_ppf from its own 50 ohm, the buffer under test on its I output
    and, with both, a nominal Q buffer (else about a buffer's input on Q: 400 fF into a virtual
    ground); outputs on detector gates.  Returns (lines, output nets)."""
    lines = [f"Rsrc_{tag} src ref_{tag} 50",
             instance(text, f"ppf_{tag}", "ref_ppf", {"vdd": "vdd", "vss": "0", "ref": f"ref_{tag}",
                                                      "ppi": f"ppi_{tag}", "ppq": f"ppq_{tag}", "ppl": f"ppl_{tag}"})]
    outs = [("bi", f"ppi_{tag}", "refi", "refib", model)]
    if both:
        outs.append(("bq", f"ppq_{tag}", "refq", "refqb", "ref_buf"))
    else:
        lines.append(f"Cq_{tag} ppq_{tag} 0 {{400f*cscale}}")
    nets = []
    for inst, inp, o, ob, m in outs:
        lines.append(instance(text, f"{inst}_{tag}", "ref_buf", {"vdd": "vdd", "vss": "0", "in": inp,
                                                                "out": f"{o}_{tag}", "outb": f"{ob}_{tag}"}, m))
        for g in (o, ob):
            lines.append(f"Xl{g}_{tag} vdd 0 {g}_{tag} qlk_gate")
            nets.append(g)
    return lines, nets


def ref_edges(env, size=None):
    """Nominal REF edges {(signal, sense): s} and each transistor's weight: a list, per device,
    of {(out|outb, sense): seconds per volt of its DELVTRAND}.  The perturbed units run `size`
    (REF_A_DECK) a deck, each deck with its own reference unit r, the decks side by side."""
    text = env.netlist_text
    sigmas = [float(variation.sigma(f)) for _, f in variation.devices(text, "ref_buf")]
    models = [variation.perturb(text, "ref_buf", k, v, f"_p{k}") for k, v in enumerate(sigmas)]
    t_stop, t_read = REF_CYCLES * T, (REF_CYCLES - 1) * T
    # a buffer at rest is a chain of inverters at their trip points: the nominal unit's operating
    # point needs a 1 Tohm shunt on every node (1 pA) and more iterations, and a copy's often
    # does not converge at all; every unit starts from the nominal's (uic).  Only a first-stage
    # device moves the self-bias, which then settles with Rf*Cf
    lines, _ = ref_unit(text, "0", "ref_buf", True)
    op = run_op(env, "\n".join([LOAD, "".join(models), "Vdd vdd 0 {vdd}", "Vsrc src 0 0"] + lines), "ref_nominal",
                ".option rshunt=1e12 itl1=2000")
    op = {k: v for k, v in op.items() if "#" not in k and k not in ("vdd", "src") and re.search(r"_0(\.|$)", k)}

    def run(n, ks):
        units = ([("n", "ref_buf", True)] if n == 0 else []) + [("r", "ref_buf", False)] + \
            [(f"p{k}", f"ref_buf_p{k}", False) for k in ks]
        body, meas, start = [], [], {}
        for tag, model, both in units:
            lines, nets = ref_unit(text, tag, model, both)
            for k, v in op.items():
                if both or not re.match(r"(xbq|refq|xlrefq|ppq)", k):
                    start[re.sub(r"_0(\.|$)", rf"_{tag}\1", k)] = v
            body += lines
            for g in nets:
                for x in ("rise", "fall"):
                    meas.append(f".meas tran e_{g}_{x}_{tag} WHEN v({g}_{tag})={env.vdd / 2:.6g} {x.upper()}=1 "
                                f"TD={t_read:.6e}")
        deck = "\n".join([common.deck_head(env, "mismatch: reference buffer edges").rstrip(), LOAD,
                          "".join(models[k] for k in ks), "Vdd vdd 0 {vdd}",
                          f"Bsrc src 0 V = {VOC}*sin(2*pi*{F_REF:g}*time)*(time < {REF_RAMP * T:g} ? "
                          f"0.5*(1-cos(pi*time/{REF_RAMP * T:g})) : 1)"] + body + meas + [
            ".ic " + " ".join(f"v({k})={v:.9g}" for k, v in sorted(start.items())),
            ".option method=trap", ".control", f"tran {REF_STEP:g} {t_stop:.6e} 0 {REF_STEP:g} uic",
            common.END_MARK, "rusage", ".endc", ".end", ""])
        m = common.parse_meas(common.run_ngspice(deck, Path(env.dir) / "mismatch_edges", f"ref_{n}", tstop=t_stop))
        names = [f"e_{g}_{x}_n" for g in SIGS[:4] for x in ("rise", "fall")] if n == 0 else []
        names += [f"e_{g}_{x}_{u[0]}" for u in units if u[0] != "n" for g in ("refi", "refib") for x in ("rise", "fall")]
        common.need(m, *names)
        return m

    decks = groups(range(len(sigmas)), REF_A_DECK if size is None else size)
    runs = common.side_by_side([lambda n=n, ks=ks: run(n, ks) for n, ks in enumerate(decks)])
    nominal = {(g, x): runs[0][f"e_{g}_{x}_n"] for g in SIGS[:4] for x in ("rise", "fall")}
    weights = {}
    for m, ks in zip(runs, decks):
        for k in ks:
            weights[k] = {(o, x): wrap(m[f"e_{g}_{x}_p{k}"] - m[f"e_{g}_{x}_r"], T) / sigmas[k]
                          for o, g in (("out", "refi"), ("outb", "refib")) for x in ("rise", "fall")}
    return nominal, [weights[k] for k in range(len(sigmas))]


def ref_deviations(text, weights, seed):
    """The seed's REF edge offsets (s): each buffer's draws times the transistors' weights."""
    out = {}
    for inst, (o, ob) in ((1, ("refi", "refib")), (2, ("refq", "refqb"))):
        draws = variation.draws(text, CELLS, [seed, inst])["ref_buf"]
        if len(draws) != len(weights):
            raise common.SimError("ref_buf's transistors changed between the weights and the draws")
        for name, port in ((o, "out"), (ob, "outb")):
            for x in ("rise", "fall"):
                out[(name, x)] = sum(dv * w[(port, x)] for (_, _, dv), w in zip(draws, weights))
    return out


def div_unit(text, s):
    """One divider: a 3-fin driver of the ideal clock, the seed's div2_iq (0: nominal), detector gates."""
    n = {g: f"{g}_{s}" for g in SIGS[4:]}
    lines = [f"Ndp_{s} ck_{s} pin vdd vdd pmos_lvt nfin=3", f"Ndn_{s} ck_{s} pin 0 0 nmos_lvt nfin=3",
             instance(text, f"dq_{s}", "div2_iq", {"vdd": "vdd", "vss": "0", "ck": f"ck_{s}", **n},
                      f"div2_iq{suffix(s)}" if s else "div2_iq")]
    return lines + [f"Xl{g}_{s} vdd 0 {n[g]} qlk_gate" for g in SIGS[4:]]


def div_edges(env, seeds, size=None):
    """{seed: {(signal, sense): s}}: each seed's div2_iq (0: nominal) behind a 3-fin driver of an
    ideal 500 MHz clock, outputs on detector gates; the reference cycle after DIV_SETTLE clock cycles.
    The copies' latches hold at rest: their joint operating point does not converge, so every
    copy starts from the nominal's (uic), which also starts them all in one phase.  `size`
    (DIV_A_DECK) copies a deck, the decks side by side."""
    text = env.netlist_text
    t_read = DIV_SETTLE * T / 2
    t_stop = t_read + T
    clock = f"Vpin pin 0 PULSE(0 {{vdd}} 0.25n 12p 12p {T / 4 - 12e-12:.6e} {T / 2:.6e})"
    op = run_op(env, "\n".join([LOAD, "Vdd vdd 0 {vdd}", clock] + div_unit(text, 0)), "div_nominal",
                ".option rshunt=1e12 itl1=2000")
    op = {k: v for k, v in op.items() if "#" not in k and k not in ("vdd", "pin") and re.search(r"_0(\.|$)", k)}
    sigs = SIGS[4:]

    def run(n, group):
        lines, start = [LOAD, copies(text, "div2_iq", [s for s in group if s]), "Vdd vdd 0 {vdd}", clock], {}
        for s in group:
            lines += div_unit(text, s)
            start.update({re.sub(r"_0(\.|$)", rf"_{s}\1", k): v for k, v in op.items()})
            for g in sigs:
                for x in ("rise", "fall"):
                    lines.append(f".meas tran e_{g}_{x}_{s} WHEN v({g}_{s})={env.vdd / 2:.6g} {x.upper()}=1 "
                                 f"TD={t_read:.6e}")
        lines += [".ic " + " ".join(f"v({k})={v:.9g}" for k, v in sorted(start.items())),
                  ".option method=trap", ".control", f"tran {DIV_STEP:g} {t_stop:.6e} 0 {DIV_STEP:g} uic",
                  common.END_MARK, "rusage", ".endc", ".end", ""]
        m = common.parse_meas(common.run_ngspice("\n".join([common.deck_head(env, "mismatch: divider edges").rstrip()]
                                                            + lines), Path(env.dir) / "mismatch_edges", f"div_{n}",
                                                 tstop=t_stop))
        common.need(m, *[f"e_{g}_{x}_{s}" for s in group for g in sigs for x in ("rise", "fall")])
        return {s: {(g, x): m[f"e_{g}_{x}_{s}"] for g in sigs for x in ("rise", "fall")} for s in group}

    decks = groups(seeds, DIV_A_DECK if size is None else size)
    return joined(common.side_by_side([lambda n=n, g=g: run(n, g) for n, g in enumerate(decks)]))


def bias_levels(env, seeds):
    """{seed: {line: volts}} of bias_cgm (0: nominal) at its operating point, each enabled alone."""
    text = env.netlist_text
    body = [copies(text, "bias_cgm", [s for s in seeds if s]), "Vdd vdd 0 {vdd}"]
    for s in seeds:
        nets = dict(BIAS_NETS, **{k: f"{k}_{s}" for k in BIAS})
        body.append(instance(text, f"b{s}", "bias_cgm", nets, f"bias_cgm{suffix(s)}" if s else "bias_cgm"))
    body.append(".nodeset " + " ".join(f"v(vbn_{s})=0.34 v(vbp_{s})=0.36 v(vbias_{s})=0.34 v(vmid_{s})={env.vdd / 2:g}"
                                        for s in seeds))
    op = run_op(env, "\n".join(body), "bias")
    out = {}
    for s in seeds:
        try:
            out[s] = {k: op[f"{k}_{s}"] for k in BIAS}
        except KeyError as k:
            raise common.SimError(f"bias copy {s}: no level {k}")
        if not 0.15 < out[s]["vbn"] < env.vdd - 0.15:
            raise common.SimError(f"bias copy {s} did not start: vbn = {out[s]['vbn']:.3f} V")
    return out


CHAIN_T0 = 1e-9          # first nominal REF_I rising edge
CHAIN_SETTLE = 1         # reference cycles before the average: the detector's 0.5 ns output pole
CHAIN_AVG = 1            # whole reference cycles averaged
CHAIN_STEP = 40e-12      # largest time step: the pulses' corners are breakpoints and the error control
                         # sets the step at the edges (against 10 ps no balance moved by 1 fs)
DELTA = 5e-12            # DIV late or early, and each single edge late, for the weights
DBIAS = 2e-3             # V on one bias line, for its weight
CHAINS_A_DECK = 34       # chains a deck beside its own nom, all in one: in decks of four they took 70.2 s
                         # against 59.7 s run beside it, 63.4 against 87.5 s under a heavier load
DWIDTH = 40e-12          # REF_I or REF_Q widened, its centre fixed, for the sampled ripple's weight: near
                         # the widths' sigma under mismatch (43 to 60 ps)
IDEAL_BALANCE = 0.0      # DIV_I's centre after REF_I's where ideal pulses and paths balance the detector


# a signal's edge with its complement's coincident one: they move together under mismatch, and
# one of them alone leaves both switches of a pair on or off for a moment, which the detector
# does not weigh as half the pair's shift (single-edge weights add to 0.78, not 1)
EVENTS = [(g, x, g + "b", "fall" if x == "rise" else "rise") for g in ("refi", "refq", "divi", "divq")
          for x in ("rise", "fall")]


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (x + period / 2) % period - period / 2


def offsets(nominal, seed):
    """Each edge's deviation (s) from the nominal's, a divider edge folded over 2 ns (its two phases)."""
    out = {}
    for (g, sense), t in seed.items():
        period = T / 2 if g.startswith("div") else T
        out[(g, sense)] = wrap(t - nominal[(g, sense)], period)
    return out


def placement(nominal):
    """Nominal edge times within a cycle: REF edges from REF_I's rise, DIV edges from DIV_I's rise."""
    out = {}
    for (g, sense), t in nominal.items():
        base = nominal[("refi", "rise")] if g.startswith("ref") else nominal[("divi", "rise")]
        out[(g, sense)] = (t - base) % T
    return out


def widened(g, width):
    """Edge shifts that widen REF_I or REF_Q by `width`, its centre fixed, and move its complement
    as a trip offset does: the complement's edges stay on the signal's, so it narrows."""
    if g not in ("refi", "refq"):
        raise common.SimError(f"{g} is not REF_I or REF_Q")
    return {(g, "rise"): -width / 2, (g + "b", "fall"): -width / 2,
            (g, "fall"): width / 2, (g + "b", "rise"): width / 2}


def widths(deviations):
    """A seed's REF_I and REF_Q pulse-width deviations (s): each fall's less its rise's."""
    return tuple(deviations[(g, "fall")] - deviations[(g, "rise")] for g in ("refi", "refq"))


def sample_instant():
    """The comparator's decision after REF_I's rise (s): REF_CK_LATE's rise, as comparator.clocks()
    places it against az (REF_Ib)."""
    from . import comparator
    return comparator.T_CK_RISE - comparator.T_AZ_FALL


def sampled_ripple(t, x, t0, period, t_sample, pole):
    """The periodic part of x over one cycle from t0, seen through a single pole (Hz) in its
    periodic steady state, at t_sample (any cycle's): y(t_sample) less the cycle's mean.

    x is linear between its points.  A drift over the cycle (x at its end less at its start) is
    taken off first, as a ramp, so that the cycle closes.  The pole's periodic response is
    y(ts) = integral over u in [0, period) of x(ts - u) exp(-u/tau) du / (tau (1 - exp(-period/tau))),
    summed here exactly segment by segment."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise common.SimError("a waveform that is not two finite columns of equal length")
    if np.any(np.diff(t) < 0):
        raise common.SimError("a waveform whose time goes back")
    if not (pole > 0 and period > 0):
        raise common.SimError(f"pole {pole!r} Hz, period {period!r} s")
    t1 = t0 + period
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise common.SimError(f"the cycle [{t0:.4g}, {t1:.4g}] s is not inside the waveform [{t[0]:.4g}, {t[-1]:.4g}]")
    tau = 1 / (2 * math.pi * pole)
    ts = t0 + (t_sample - t0) % period
    grid = np.unique(np.concatenate(([t0, ts, t1], t[(t > t0) & (t < t1)])))
    y = np.interp(grid, t, x)
    y = y - (y[-1] - y[0]) * (grid - t0) / period
    mean = float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(grid))) / period
    total = 0.0
    for lo, hi, c in ((t0, ts, ts), (ts, t1, ts + period)):
        k = (grid >= lo) & (grid <= hi)
        a, b = grid[k][:-1], grid[k][1:]
        if a.size == 0:
            continue
        xa, xb = y[k][:-1], y[k][1:]
        m = (xb - xa) / (b - a)
        ea = np.exp((a - c) / tau)
        de = ea * np.expm1((b - a) / tau)
        # integral of (xa + m (t - a)) exp((t - c)/tau) over [a, b]
        total += float(np.sum(tau * (xb * de + (xb - xa) * ea) - m * tau ** 2 * de))
    return total / (tau * -math.expm1(-period / tau)) - mean


def pulses(tag, vdd, place, d=0.0, shift=None):
    """Ideal pulses for one chain: REF_I rises at CHAIN_T0, DIV_I at CHAIN_T0 + d; shift: edge -> extra delay."""
    shift = shift or {}
    lines = []
    for g in SIGS:
        base = CHAIN_T0 + (d if g.startswith("div") else 0.0)
        rise = base + place[(g, "rise")] + shift.get((g, "rise"), 0.0)
        fall = base + place[(g, "fall")] + shift.get((g, "fall"), 0.0)
        width = (fall - rise) % T
        if fall < rise:
            # high before its first edge (a complement, or Q): the source starts where the periodic
            # waveform is, so that the operating point has one switch of each pair on (with every
            # signal at 0 V the NMOS path is off and qspd's common-mode loop starts at its rail)
            lines.append(f"V{g}_{tag} {g}_{tag} 0 PULSE({vdd} 0 {fall - TR / 2:.6e} {TR:.3e} {TR:.3e} "
                         f"{T - width - TR:.6e} {T:.6e})")
        else:
            lines.append(f"V{g}_{tag} {g}_{tag} 0 PULSE(0 {vdd} {rise - TR / 2:.6e} {TR:.3e} {TR:.3e} "
                         f"{width - TR:.6e} {T:.6e})")
    return lines


def chain(text, tag, vdd, place, gsel, d=0.0, shift=None, qspd="qspd", bias=None, ota="ota"):
    """Detector and OTA of one chain on ideal bias lines (bias: line -> extra volts); the OTA's
    output held at vdd/2 (VREF_LF) through V<tag>."""
    n = {g: f"{g}_{tag}" for g in SIGS}
    b = {k: k for k in BIAS}
    lines = pulses(tag, vdd, place, d, shift)
    for k, dv in (bias or {}).items():
        b[k] = f"{k}_{tag}"
        lines.append(f"V{k}_{tag} {k}_{tag} {k} {dv:.6e}")
    return lines + [
        instance(text, f"pd_{tag}", "qspd", {"vdd": "vdd", "vss": "0", "outp": f"op_{tag}",
                                             "outn": f"on_{tag}", **n, **b}, qspd),
        instance(text, f"o_{tag}", "ota", {"vdd": "vdd", "vss": "0", "inp": f"op_{tag}", "inn": f"on_{tag}",
                                           "en": "vdd", "gsel": gsel, "vbias": b["vbias"],
                                           "out": f"out_{tag}"}, ota),
        f"V{tag} out_{tag} vref 0",
        f"Ed{tag} pd_{tag} 0 op_{tag} on_{tag} 1",
        f"Bc{tag} cm_{tag} 0 V = (v(op_{tag}) + v(on_{tag})) / 2 - v({b['vmid']})"]


def chains(env, nominal, seeds, levels, pole, bias_dev):
    """Average OTA current (A, into VREF_LF), detector output (V), the detector's output common
    mode less VMID (V) and the periodic part of its output as the comparator samples it (V:
    sampled_ripple() through the comparator's input pole from its pins, `pole` Hz, pin_pole(),
    at sample_instant()) of every chain, each over the same one cycle.

    Chains: 'nom'; 'late' and 'early' (DIV by +-DELTA); 'c_<sig>_<sense>' (that edge and its
    complement's DELTA late), 'k_<sig>_<sense>' (the edge DELTA/2 late, the complement's early);
    'w_refi', 'w_refq' (that pulse DWIDTH wider, widened()); 'l_<line>' (that bias line DBIAS
    up); 'q<seed>' (the seed's qspd); 'o<seed>' (the seed's OTA on the nominal qspd); 'b<seed>'
    (every line at the seed's bias_cgm level, bias_dev {seed: {line: V}} from nominal); all at the
    nominal edges, on ideal bias lines at the nominal bias_cgm's levels unless moved."""
    text = env.netlist_text
    place = placement(nominal)
    gsel = "vdd" if env.ndiv == 32 else "0"
    plan = [("nom", {}), ("late", {"d": DELTA}), ("early", {"d": -DELTA})]
    plan += [(f"c_{g}_{x}", {"shift": {(g, x): DELTA, (gb, xb): DELTA}}) for g, x, gb, xb in EVENTS]
    plan += [(f"k_{g}_{x}", {"shift": {(g, x): DELTA / 2, (gb, xb): -DELTA / 2}}) for g, x, gb, xb in EVENTS]
    plan += [(f"w_{g}", {"shift": widened(g, DWIDTH)}) for g in ("refi", "refq")]
    plan += [(f"l_{k}", {"bias": {k: DBIAS}}) for k in BIAS]
    plan += [(f"q{s}", {"qspd": f"qspd{suffix(s)}"}) for s in seeds]
    plan += [(f"o{s}", {"ota": f"ota{suffix(s)}"}) for s in seeds]
    # each seed's own bias levels, not the lines' weights: the lines move by about 60 mV sigma,
    # where the detector is far from the linear 2 mV weights (seed 9 at tt: vbp +89 mV,
    # vbias -85 mV; weights 0.3 ps, whole chain about 14 ps)
    plan += [(f"b{s}", {"bias": dict(bias_dev[s])}) for s in seeds]
    t1 = CHAIN_T0 + CHAIN_SETTLE * T
    t2 = t1 + CHAIN_AVG * T
    shared = ["Vdd vdd 0 {vdd}", "Vref vref 0 {vdd/2}"] + [f"V{k} {k} 0 {levels[k]:.6e}" for k in BIAS]
    # every chain's operating point from the nominal one's: from scratch it took dynamic gmin
    # stepping, a fifth of the run
    op = run_op(env, "\n".join(shared + chain(text, "nom", env.vdd, place, gsel)), "chain_nominal")
    # the chains on the nominal's edges and those with an edge moved in separate decks, each with
    # its own nom: a deck's time points follow the edges of all its chains, and the moved edges
    # nearly double them (1049 against 560 at tt).  The moved chains stay in one deck: split, each
    # deck had fewer points (614 to 749) and the slope moved by 0.25 %
    moved = [(t, kw) for t, kw in plan if "d" in kw or "shift" in kw]
    rest = [(t, kw) for t, kw in plan[1:] if (t, kw) not in moved]
    decks = {f"chains_{n}": plan[:1] + g for n, g in enumerate(groups(rest, CHAINS_A_DECK))}
    decks["chains_moved"] = plan[:1] + moved

    def run(name, group):
        folder = Path(env.dir) / "mismatch_chains"
        (folder / f"{name}.dat").unlink(missing_ok=True)
        tags = [t for t, _ in group]
        lines = [common.deck_head(env, "mismatch: detector and OTA chains").rstrip()]
        for cell in ("qspd", "ota"):
            own = [s for s in seeds if any(kw.get(cell) == f"{cell}{suffix(s)}" for _, kw in group)]
            if own:
                lines.append(copies(text, cell, own))
        lines += shared
        for tag, kw in group:
            lines += chain(text, tag, env.vdd, place, gsel, **kw)
            lines.append(f".meas tran i_{tag} AVG i(v{tag}) FROM={t1:.6e} TO={t2:.6e}")
            lines.append(f".meas tran v_{tag} AVG v(pd_{tag}) FROM={t1:.6e} TO={t2:.6e}")
            lines.append(f".meas tran m_{tag} AVG v(cm_{tag}) FROM={t1:.6e} TO={t2:.6e}")
        lines += [card(".nodeset", copy_starts(op, [t for t, _ in group], "nom")),
                  ".option method=trap", ".control", "set wr_singlescale",
                  f"tran {CHAIN_STEP:g} {t2:.6e} 0 {CHAIN_STEP:g}", common.END_MARK,
                  f"wrdata {name}.dat " + " ".join(f"v(pd_{t})" for t in tags), "rusage", ".endc", ".end", ""]
        log_text = common.run_ngspice("\n".join(lines), folder, name, tstop=t2)
        m = common.parse_meas(log_text)
        i = common.need(m, *[f"i_{t}" for t in tags])
        v = common.need(m, *[f"v_{t}" for t in tags])
        c = common.need(m, *[f"m_{t}" for t in tags])
        wave = read_table(folder / f"{name}.dat", 1 + len(tags))
        a = [sampled_ripple(wave[:, 0], wave[:, j + 1], t1, T, CHAIN_T0 + sample_instant(), pole)
             for j in range(len(tags))]
        return {t: (x, y, cm, z) for t, x, y, cm, z in zip(tags, i, v, c, a)}

    return rebase(common.side_by_side([lambda n=n, g=g: run(n, g) for n, g in decks.items()]))


def rebase(decks):
    """One table {chain: (current, voltage, ...)} from several decks that each hold 'nom': a later
    deck's chains moved, figure by figure, by the difference between its own nom and the first
    deck's."""
    if not decks or any("nom" not in d for d in decks):
        raise common.SimError("a chain deck without its nom chain")
    first = decks[0]["nom"]
    out = {}
    for d in decks:
        base = d["nom"]
        for t, val in d.items():
            if t in out and t != "nom":
                raise common.SimError(f"chain {t} in two decks")
            out.setdefault(t, tuple(x - b + f for x, b, f in zip(val, base, first)))
    return out


# the comparator's threshold referred to the detector's balance, one servo a copy (the comparator
# bench's servo, its gears and its advance on the input RC): read as the integrator's average over
# comparator.AVERAGE cycles after the gears and SETTLE_TAUS of the RC's time constants
CMP_A_DECK = 8           # copies a deck, the decks side by side: each copy has its own servo


def cmp_unit(text, s, servo_gain, vdd, advance):
    """One servoed comparator copy (0: nominal) about VMID (vcm)."""
    from . import comparator
    line = instance(text, f"c_{s}", "cmp_sa", {"vdd": "vdd", "vss": "0", "inp": f"inp_{s}", "inn": f"inn_{s}",
                                                "ck": "ck", "az": "az", "up": f"up_{s}"},
                    f"cmp_sa{suffix(s)}" if s else "cmp_sa")
    return comparator.servo_unit(s, vdd, "vcm", line, servo_gain, advance)


def cmp_deck(env, seeds, settle, advance, step):
    """Each copy's servo over the whole run, its integrator averaged over the window."""
    from . import comparator
    text = env.netlist_text
    servo_gain = comparator.gain()
    t0, t1 = comparator.window(settle)
    w = f"FROM={t0:.6e} TO={t1:.6e}"
    lines = [common.deck_head(env, "mismatch: comparator thresholds").rstrip(),
             copies(text, "cmp_sa", [s for s in seeds if s]), "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}",
             comparator.clocks().rstrip()]
    for s in seeds:
        lines += cmp_unit(text, s, servo_gain, env.vdd, advance)
        lines += [f".meas tran thr{s} AVG v(vd_{s}) {w}", f".meas tran vmax{s} MAX v(vd_{s}) {w}",
                  f".meas tran vmin{s} MIN v(vd_{s}) {w}", f".meas tran umax{s} MAX v(up_{s}) {w}",
                  f".meas tran umin{s} MIN v(up_{s}) {w}"]
    lines += [comparator.latch_reset([f"xc_{s}" for s in seeds], env.vdd),
              ".option method=trap", ".control", f"tran {comparator.STEP:g} {t1:.6e} 0 {step:g}",
              common.END_MARK, "rusage", ".endc", ".end", ""]
    return "\n".join(lines), t1


def cmp_offsets(env, seeds, size=None, pole=None):
    """Threshold (V, inp - inn of the sources where the decisions turn, referred to the detector's
    balance) of the nominal comparator and each seed's copy, `size` (CMP_A_DECK) copies a deck,
    the decks side by side.  pole: the input RC's (Hz; the nominal's AC run when None)."""
    from . import comparator
    seeds = [0] + list(seeds)
    if pole is None:
        pole, _ = comparator.pole_loss(_in(env, "mismatch_cmp"))
    settle = comparator.settle_cycles(pole, comparator.SETTLE_TAUS)
    advance = comparator.tau(pole)

    def run(n, group):
        t1 = comparator.window(settle)[1]
        m = common.parse_meas(comparator.run_servo(lambda step: cmp_deck(env, group, settle, advance, step)[0],
                                                   Path(env.dir) / "mismatch_cmp", f"deck{n}", tstop=t1))
        out = {}
        for s in group:
            thr, vmax, vmin, umax, umin = common.need(m, f"thr{s}", f"vmax{s}", f"vmin{s}", f"umax{s}", f"umin{s}")
            # a servo at its threshold decides both ways in the window, in a limit cycle of a few steps
            if umax < 0.9 * env.vdd or umin > 0.1 * env.vdd:
                raise common.SimError(f"comparator copy {s}: up from {umin:.3f} to {umax:.3f} V in the window, "
                                      "the servo did not reach the threshold")
            if vmax - vmin > 20 * comparator.FINE_MV * 1e-3:
                raise common.SimError(f"comparator copy {s}: the source swings {(vmax - vmin) * 1e3:.3f} mV in "
                                      "the window, not a limit cycle about one threshold")
            out[s] = thr
        return out

    decks = groups(seeds, CMP_A_DECK if size is None else size)
    got = joined(common.side_by_side([lambda n=n, g=g: run(n, g) for n, g in enumerate(decks)]))
    return np.array([got[s] for s in seeds])


def _in(env, folder):
    """env with its run folder moved to a subfolder."""
    import copy
    e = copy.copy(env)
    e.dir = Path(env.dir) / folder
    e.dir.mkdir(parents=True, exist_ok=True)
    return e


def worst_offset(cases):
    """The largest |mean| + 3 sigma over the cases (arrays: nominal first, then the seeds), and
    separately the largest sigma and the largest |mean|."""
    if not cases:
        raise common.SimError("no OTA offsets")
    seeds = [np.asarray(v, float)[1:] for v in cases.values()]
    return {"three_sigma": max(three_sigma(v) for v in seeds),
            "sigma": max(float(np.std(v, ddof=1)) for v in seeds),
            "mean": max(abs(float(np.mean(v))) for v in seeds)}


def phases(ch, deviations, bias_dev, cmp_thr, seeds, nominal_edges):
    """Per-seed static phase error (s) and shares from the measured parts.

    The static phase error is DIV_I's phase against REF_I's at the detector, each at its pulse's
    centre (the mean of its rise and fall, the phase of its fundamental, which the XORs weigh),
    less the ideal detector's balance (IDEAL_BALANCE): DIV_I's centre after REF_I's, positive
    when the divider is late.  The integral path leaves the loop where the comparator's decisions
    turn: the detector's output, through the comparator's input pole and sampled once a cycle,
    sits at the comparator's threshold referred to the detector's balance.  That sampled value
    is the cycle's mean plus what periodic ripple is left at the sampling instant (the aliased
    f_ref ripple); chains() gives both.

    In a chain DIV_I rises d after REF_I's nominal rise (placement()).  The loop holds d where
    mean + sampled ripple = threshold, so with Kpd (V per s of d) and each part's weight w (the
    change of d that restores the balance per s of its own move, measured one at a time on
    nominal chains):
        d = (threshold - v_nom - a_nom) / Kpd + sum of w * move
    and DIV_I's centre after REF_I's is
        d + (W_div - W_ref) / 2 + (DIV_I's rise and fall deviations' mean)
          - (REF_I's rise and fall deviations' mean)
    with W the nominal pulses' widths.  So the nominal is (threshold - v_nom - a_nom) / Kpd +
    (W_div - W_ref) / 2 - IDEAL_BALANCE; the reference share its edges' balance move less REF_I's
    centre move; the divider share its edges' balance move plus DIV_I's centre move.  A delay
    common to every REF (or every DIV) phase moves the balance by the same delay (the weights
    add to one) and the centre with it, and cancels; a trip offset that moves REF_I's rise late
    and its fall early by as much moves neither.  qspd and the OTA by their varied copies in a
    chain (mean and sampled ripple; the OTA's output is held, as the loop holds it, so its offset
    moves VCTRL and not the detector: the share shows that), the comparator by its threshold /
    Kpd, the bias by a chain on the seed's own levels (b<seed>; the weights per mV are logged
    only), and fref_alias by each seed's REF_I and REF_Q
    pulse-width deviations times the sampled ripple's weight per s of width (chains w_refi and
    w_refq, widened()).  A seed's total is the nominal plus the sum of its shares (not one run
    with everything varied).

    ch: chains() result, {chain: (current, mean, common mode, sampled ripple)}; deviations:
    {seed: {edge: s}} from nominal; bias_dev: {seed: {line: V}} from nominal; cmp_thr: array
    (nominal first, then the seeds in order) of the comparator's threshold (V); nominal_edges:
    {edge: s} of the nominal REF and DIV (ref_edges(), div_edges()).  Returns (nominal, totals,
    shares, parts), shares {block: array over seeds}."""
    v_nom, a_nom = ch["nom"][1], ch["nom"][3]
    kpd = (ch["late"][1] - ch["early"][1]) / (2 * DELTA)          # V per second of DIV delay
    if kpd <= 0:
        raise common.SimError(f"detector the wrong way round: {kpd:.4g} V/s")
    weight = {(g, x): (-(ch[f"c_{g}_{x}"][1] - v_nom) / (DELTA * kpd),
                       -(ch[f"k_{g}_{x}"][1] - v_nom) / (DELTA * kpd)) for g, x, _, _ in EVENTS}
    line = {k: -(ch[f"l_{k}"][1] - v_nom) / (DBIAS * kpd) for k in BIAS}
    alias = {g: -(ch[f"w_{g}"][3] - a_nom) / (DWIDTH * kpd) for g in ("refi", "refq")}
    place = placement(nominal_edges)
    width = {g: place[(g, "fall")] - place[(g, "rise")] for g in ("refi", "divi")}
    nominal = (cmp_thr[0] - v_nom - a_nom) / kpd + (width["divi"] - width["refi"]) / 2 - IDEAL_BALANCE

    def sampled(tag):
        return ch[tag][1] + ch[tag][3] - v_nom - a_nom

    shares = {k: [] for k in ("qspd", "ota", "comparator", "bias", "reference", "divider", "fref_alias")}
    for j, s in enumerate(seeds):
        dv = deviations[s]
        shares["qspd"].append(-sampled(f"q{s}") / kpd)
        shares["ota"].append(-sampled(f"o{s}") / kpd)
        shares["bias"].append(-sampled(f"b{s}") / kpd)
        shares["comparator"].append((cmp_thr[j + 1] - cmp_thr[0]) / kpd)
        moved = {"ref": 0.0, "div": 0.0}
        for g, x, gb, xb in EVENTS:
            wc, wk = weight[(g, x)]
            moved[g[:3]] += wc * (dv[(g, x)] + dv[(gb, xb)]) / 2 + wk * (dv[(g, x)] - dv[(gb, xb)])
        shares["reference"].append(moved["ref"] - (dv[("refi", "rise")] + dv[("refi", "fall")]) / 2)
        shares["divider"].append(moved["div"] + (dv[("divi", "rise")] + dv[("divi", "fall")]) / 2)
        shares["fref_alias"].append(sum(alias[g] * w for g, w in zip(("refi", "refq"), widths(dv))))
    shares = {k: np.array(v) for k, v in shares.items()}
    totals = nominal + sum(shares.values())
    return nominal, totals, shares, {"kpd": kpd, "weight": weight, "line": line, "alias": alias,
                                     "width": width, "sampled_nominal": a_nom}


def worst_seeds(seeds, totals, width_deviations, n=3):
    """Seeds for whole chains: the nominal 0, then the n seeds of largest |total| (largest first),
    then the n of widest REF pulse-width deviation, the larger |deviation| of REF_I's and REF_Q's
    (widest first), a seed already listed not again; ties by the lower seed.
    width_deviations: a (REF_I, REF_Q) pair a seed, in the seeds' order."""
    seeds = [int(s) for s in seeds]
    totals = np.asarray(totals, float)
    wide = np.asarray(width_deviations, float)
    if n < 1 or not seeds or 0 in seeds or len(set(seeds)) != len(seeds):
        raise common.SimError(f"worst {n} of seeds {seeds}")
    if totals.shape != (len(seeds),) or wide.shape != (len(seeds), 2):
        raise common.SimError(f"{totals.shape} totals and {wide.shape} widths for {len(seeds)} seeds")
    if not (np.all(np.isfinite(totals)) and np.all(np.isfinite(wide))):
        raise common.SimError("a total or a width that is not finite")
    out = [0]
    for key in (np.abs(totals), np.max(np.abs(wide), axis=1)):
        order = sorted(range(len(seeds)), key=lambda j: (-key[j], seeds[j]))
        out += [seeds[j] for j in order[:n] if seeds[j] not in out]
    return out


def vctrl_shift(cases):
    """VCTRL's largest shift from the OTA's offset (V): |mean| + 3 sigma over the seeds of the
    input offset times that case's OTA-to-VCTRL gain, the worst case. cases: {case: (offsets,
    r_seen, gain)}, offsets nominal first."""
    if not cases:
        raise common.SimError("no OTA offsets")
    return max(three_sigma(np.asarray(v, float)[1:] * g) for v, _, g in cases.values())


def edge_deviations(text, ref_weights, div, seed):
    """The edge deviations (s) the bench gives a seed: {(signal, sense): s} from the nominal's,
    REF from ref_edges()'s weights and the seed's draws, DIV from div_edges() (div: {seed: edges},
    the nominal 0 among them)."""
    if seed not in div or 0 not in div:
        raise common.SimError(f"no divider edges of seed {seed} or of the nominal")
    return {**ref_deviations(text, ref_weights, seed), **offsets(div[0], div[seed])}


def pin_pole(rows):
    """The -3 dB frequency (Hz) of the comparator's input RC from its own pins, from the AC rows
    of comparator.read_ac(): the filtered difference against the loaded one.  The chains record
    the detector's output with its own R_L and C_D, so their ripple reaches the comparator's
    RC at its pins; the pole from the 32 kohm sources, pole_loss()'s, holds R_L as well."""
    from . import comparator
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise common.SimError(f"AC rows of shape {rows.shape}, not (frequency, loaded, unloaded, filtered)")
    return comparator.pole_and_loss(rows[:, [0, 1, 1, 3]])[0]


def input_poles(env):
    """The comparator's input pole (Hz) from the 32 kohm sources, for its servo, and from its pins,
    for the sampled ripple: one AC run."""
    from . import comparator
    e = _in(env, "mismatch_cmp")
    pole, _ = comparator.pole_loss(e)
    return pole, pin_pole(comparator.read_ac(Path(e.dir) / "cmp_ac.dat"))


def seed_deviations(r, seed):
    """The edge deviations results() gave one seed: {(signal, sense): s} from the nominal's."""
    if seed not in r["deviations"]:
        raise common.SimError(f"seed {seed} is not among the bench's seeds")
    return dict(r["deviations"][seed])


def results(env):
    """Every part's run and the phase error's parts: a dict with the seeds, the nominal (s), each
    seed's total and shares (arrays in the seeds' order), its REF width deviations ((REF_I, REF_Q)
    a seed, s), its edge deviations ({seed: {edge: s}}), the nominal edges, ref_edges()'s weights,
    div_edges(), the comparator's input poles (pole_loss()'s for its servo, pin_pole() for the
    sampled ripple), and the parts' own results (ota, levels, bias_dev, cmp_thr, chains, parts)."""
    missing = [c for c in CELLS + NEIGHBOURS if c not in variation.subcircuits(env.netlist_text)]
    if missing:
        raise common.SimError(f"cells missing from {env.netlist}: {', '.join(missing)}")
    text = env.netlist_text
    seeds = list(variation.SEEDS)

    ota = ota_offsets(env, seeds)
    for (g, t), (v, _, gain) in sorted(ota.items()):
        log(f"OTA offset, gsel {g}, {t:g} C: nominal {v[0] * 1e3:+.3f} mV, "
            f"seeds mean {np.mean(v[1:]) * 1e3:+.3f} mV, sigma {np.std(v[1:], ddof=1) * 1e3:.3f} mV; "
            f"gain to VCTRL {gain:.4f}, VCTRL moved by {three_sigma(v[1:] * gain) * 1e3:.2f} mV (|mean| + 3 sigma)")
    levels = bias_levels(env, [0] + seeds)
    bias_dev = {s: {k: levels[s][k] - levels[0][k] for k in BIAS} for s in seeds}
    for k in BIAS:
        log(f"bias {k}: nominal {levels[0][k]:.4f} V, sigma {np.std([bias_dev[s][k] for s in seeds], ddof=1) * 1e3:.3f} mV")
    pole, pins = input_poles(env)
    cmp_thr = cmp_offsets(env, seeds, pole=pole)
    log(f"comparator threshold: nominal {cmp_thr[0] * 1e3:+.4f} mV, seeds mean {np.mean(cmp_thr[1:]) * 1e3:+.4f} mV, "
        f"sigma {np.std(cmp_thr[1:], ddof=1) * 1e3:.4f} mV")
    ref_nominal, ref_weights = ref_edges(env)
    div = div_edges(env, [0] + seeds)
    nominal_edges = {**ref_nominal, **div[0]}
    deviations = {s: edge_deviations(text, ref_weights, div, s) for s in seeds}
    ch = chains(env, nominal_edges, seeds, levels[0], pins, bias_dev)
    nominal, totals, shares, parts = phases(ch, deviations, bias_dev, cmp_thr, seeds, nominal_edges)
    return {"seeds": seeds, "nominal": nominal, "totals": totals, "shares": shares,
            "widths": np.array([widths(deviations[s]) for s in seeds]), "deviations": deviations,
            "nominal_edges": nominal_edges, "ref_weights": ref_weights, "div": div, "pole": pole,
            "pin_pole": pins, "ota": ota, "levels": levels, "bias_dev": bias_dev,
            "cmp_thr": cmp_thr, "chains": ch, "parts": parts}


def seed_table(r):
    """One line a seed: total, shares and REF widths' deviations in ps."""
    head = "seed total_ps " + " ".join(f"{k}_ps" for k in r["shares"]) + " width_i_ps width_q_ps"
    rows = [f"{s} {r['totals'][j] * 1e12:.3f} " + " ".join(f"{v[j] * 1e12:.3f}" for v in r["shares"].values())
            + f" {r['widths'][j][0] * 1e12:.3f} {r['widths'][j][1] * 1e12:.3f}" for j, s in enumerate(r["seeds"])]
    return "\n".join([head] + rows) + "\n"


CHAIN_WORST = 1          # whole chains of the seeds of largest |total| and of widest REF pulse, each:
                         # about 250 s of CPU a chain, so CI runs these; `allchains` runs three of each


def agreement(r, chain):
    """Each whole chain's balance against the seed's sum of shares (the nominal for seed 0):
    {seed: (chain s, sum s, chain - sum s)}, in the chains' order.  chain: wholechain.run()."""
    index = {s: j for j, s in enumerate(r["seeds"])}
    out = {}
    for s, c in chain.items():
        if s != 0 and s not in index:
            raise common.SimError(f"a whole chain of seed {s}, which the bench did not run")
        if "phase_ps" not in c or not np.isfinite(c["phase_ps"]):
            raise common.SimError(f"the whole chain of seed {s} gave no balance")
        total = r["nominal"] if s == 0 else float(r["totals"][index[s]])
        out[s] = (c["phase_ps"] * 1e-12, total, c["phase_ps"] * 1e-12 - total)
    if 0 not in out:
        raise common.SimError("no nominal whole chain")
    return out


def whole_chains(env, r, worst):
    """The nominal and the worst seeds each as one whole chain with the comparator sampling:
    the agreement with the sum of shares, VCTRL's f_ref ripple and the spur it makes."""
    from . import wholechain
    picked = worst_seeds(r["seeds"], r["totals"], r["widths"], n=worst)
    chain = wholechain.run(env, picked)
    agree = agreement(r, chain)
    for s, (c, total, d) in agree.items():
        x = chain[s]
        log(f"whole chain, seed {s:2d}: balance {c * 1e12:+.2f} ps, sum of shares {total * 1e12:+.2f} ps, "
            f"difference {d * 1e12:+.2f} ps; VCTRL's f_ref ripple {x['vctrl_fref_mv']:.3f} mV peak, spur "
            f"{x['spur_fref_dbc']:.1f} dBc (estimate at {wholechain.KVCO / 1e9:g} GHz/V)")
    common.figure("chain_agreement_max_ps", max(abs(d) for _, _, d in agree.values()) * 1e12)
    common.figure("chain_vctrl_fref_max_mv", max(chain[s]["vctrl_fref_mv"] for s in agree))
    common.figure("chain_spur_fref_max_dbc", max(chain[s]["spur_fref_dbc"] for s in agree))


def main(env, args):
    rest = list(getattr(args, "rest", None) or [])
    if set(rest) - {"allchains"}:
        raise common.SimError(f"mismatch: unknown words {sorted(set(rest) - {'allchains'})}")
    r = results(env)
    seeds, totals, shares, parts, ch = r["seeds"], r["totals"], r["shares"], r["parts"], r["chains"]
    log(f"detector slope {parts['kpd'] * T / (2 * math.pi):.4f} V/rad at its output")
    log("balance shift per ps of an edge and its complement's lateness, and per ps of their skew: " + ", ".join(
        f"{g} {x} {wc:+.3f} {wk:+.3f}" for (g, x), (wc, wk) in parts["weight"].items()))
    log("balance shift per mV on a bias line: " + ", ".join(f"{k} {w * 1e9:+.3f} ps" for k, w in parts["line"].items()))
    log(f"comparator input pole {r['pin_pole'] / 1e6:.3f} MHz from its pins; nominal ripple sampled at REF_CK_LATE "
        f"{parts['sampled_nominal'] * 1e3:+.4f} mV ({-parts['sampled_nominal'] / parts['kpd'] * 1e12:+.3f} ps); "
        "balance shift per ps of pulse width (sampled ripple): "
        + ", ".join(f"{g} {w:+.4f}" for g, w in parts["alias"].items()))
    log(f"nominal widths: REF_I {parts['width']['refi'] * 1e12:.2f} ps, DIV_I {parts['width']['divi'] * 1e12:.2f} ps")
    cm = np.array([ch[f"q{s}"][2] for s in seeds])
    log(f"detector output common mode less VMID: nominal {ch['nom'][2] * 1e3:+.3f} mV, seeds' qspd mean "
        f"{np.mean(cm) * 1e3:+.3f} mV, sigma {np.std(cm, ddof=1) * 1e3:.3f} mV")
    ota_v = np.array([ch[f"o{s}"][1] - ch["nom"][1] for s in seeds])
    log(f"detector output moved by the seeds' OTAs: mean {np.mean(ota_v) * 1e6:+.3f} uV, "
        f"largest {np.max(np.abs(ota_v)) * 1e6:.3f} uV")
    q_alias = np.array([-(ch[f"q{s}"][3] - ch["nom"][3]) / parts["kpd"] for s in seeds])
    log(f"of the qspd share, its sampled ripple's: |mean| + 3 sigma {three_sigma(q_alias) * 1e12:.3f} ps")
    for j, s in enumerate(seeds):
        log(f"seed {s:2d}: {totals[j] * 1e12:+8.2f} ps: " + " ".join(f"{k} {v[j] * 1e12:+.2f}" for k, v in shares.items())
            + f"; widths REF_I {r['widths'][j][0] * 1e12:+.2f} REF_Q {r['widths'][j][1] * 1e12:+.2f} ps")
    (Path(env.dir) / "mismatch_seeds.txt").write_text(seed_table(r))
    rss = math.sqrt(sum(float(np.var(v, ddof=1)) for v in shares.values()))
    log(f"sigma of the total {np.std(totals, ddof=1) * 1e12:.2f} ps; root-sum-square of the shares' sigmas "
        f"{rss * 1e12:.2f} ps")
    common.figure("phase_error_3sigma_ps", three_sigma(totals) * 1e12)
    common.figure("phase_error_mean_ps", float(np.mean(totals)) * 1e12)
    common.figure("phase_error_sigma_ps", float(np.std(totals, ddof=1)) * 1e12)
    common.figure("nominal_ps", r["nominal"] * 1e12)
    for k, v in shares.items():
        common.figure(f"share_{k}_ps", three_sigma(v) * 1e12)
    sigma = [float(np.std(r["widths"][:, j], ddof=1)) for j in range(2)]
    for j, g in enumerate("iq"):
        common.figure(f"ref_width_sigma_{g}_ps", sigma[j] * 1e12)
        common.figure(f"ref_width_mean_{g}_ps", float(np.mean(r["widths"][:, j])) * 1e12)
    common.figure("ref_width_sigma_max_ps", max(sigma) * 1e12)
    worst = worst_offset({k: v for k, (v, _, _) in r["ota"].items()})
    common.figure("ota_offset_3sigma_mv", worst["three_sigma"] * 1e3)
    # the largest sigma and the largest |mean| over the gains and temperatures, each on its own
    common.figure("ota_offset_sigma_max_mv", worst["sigma"] * 1e3)
    common.figure("ota_offset_abs_mean_max_mv", worst["mean"] * 1e3)
    common.figure("vctrl_shift_3sigma_mv", vctrl_shift(r["ota"]) * 1e3)
    common.figure("cmp_threshold_3sigma_mv", three_sigma(r["cmp_thr"][1:]) * 1e3)
    common.figure("cm_spread_3sigma_mv", three_sigma(cm) * 1e3)
    whole_chains(env, r, 3 if "allchains" in rest else CHAIN_WORST)
    return 0
