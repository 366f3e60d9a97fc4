"""Closed loop on transistors with the co-simulated logic (architecture section 7, bench `loop`).

From a preset state (coarse and fine codes from the ring bench's search for the target, VCTRL at
VMID through the loop filter's park switch until reset ends, the dividers released with the
ring), the whole deck runs for a fixed number of reference cycles; the last 32 are the locked
window.  Printed, from that window only:
  spur_fref_dbc, spur_2fref_dbc, spur_4fref_dbc  larger sideband at +-f, 2f, 4f_ref, from the
      output's zero crossings (phase deviation, Fourier sidebands, small-angle PM: beta/2)
  phase_error_ps   mean REF_I rising crossing to DIV_I rising crossing at the detector, less the
      ideal detector's balance point (0 ps: DIV_I on REF_I, doc/cells.md)
  power_mw         mean supply power of all transistor blocks (the logic is reported apart)
or `locked = 0` alone when the divider is not frequency-locked with a bounded phase in the window.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import common

ROOT = common.ROOT
FREF = 250e6
TREF = 1 / FREF
SETTLE_CYCLES = 64      # after reset: acquisition from the preset state (behavioural loop: ~60)
WINDOW_CYCLES = 32      # the locked window
RESET_CYCLES = 6        # from a supply ramp: the reference path's AC coupling settles (2.4 time constants)
SWEEP_T = 5e-9          # vco sweep: 15 cycles down to 3 GHz (the slowest band at ss), cycles 4 to 14 measured
TSTEP = 2.0e-12         # 62 steps of an 8 GHz cycle (kit-notes: trap, ~50 steps a cycle); at 2.5 ps
                        # the ff decks stopped with 'timestep too small' (doc/design-notes.md)


def log(*a):
    print(*a, file=sys.stderr)


SWAP = set()   # development: with --behav, the cells taken as transistors (swap one at a time)


def cell_lines(env, behav):
    if behav:
        return "\n".join(f".include {ROOT/'spice'/('' if c in SWAP else 'behav')/(c + '.sp')}"
                         for c in common.LEAF_CELLS)
    return f".include {env.netlist}"


def vco_file():
    return Path(os.environ.get("QLK_VCO", ROOT / "spice" / "vco.sp"))


def parents():
    return f".include {vco_file()}\n.include {ROOT/'spice'/'pll_analog.sp'}"


def vco_sweep(env, behav, codes, folder, fine=128, tag="sweep"):
    """Free-running frequency of the loaded vco (with div2_tspc on div_ck) at each (coarse, fine)."""
    d = [f"* vco sweep {tag}", f".include {env.header}", cell_lines(env, behav),
         f".include {vco_file()}", "vdd vdd 0 pwl(0 0 100p {vdd})", "vbn vbn 0 0",
         "ibn vdd vbn 10u", "Nbn vbn vbn 0 0 nmos_lvt nfin=2", "vmid vctrl 0 {vdd/2}"]
    if behav and "ring_core" not in SWAP:
        d = [x for x in d if not x.startswith(("ibn", "Nbn", "vbn"))] + ["vbn vbn 0 0.3"]
    for i, (c, f) in enumerate(codes):
        ts = " ".join(f"t{i}_{k}" for k in range(15))
        fs = " ".join(f"f{i}_{k}" for k in range(8))
        d.append(f"ven{i} en{i} 0 pwl(0 0 150p 0 170p {{vdd}})")
        d.append(f"xv{i} vdd 0 vctrl vbn en{i} {ts} {fs} co{i} dk{i} vco")
        d.append(f"xd{i} vdd 0 dk{i} vdd dq{i} div2_tspc")
        d.append(f"Cs{i} co{i} 0 20f")
        for k in range(15):
            d.append(f"vt{i}_{k} t{i}_{k} 0 {{{'vdd' if k < c else '0'}}}")
        for k in range(8):
            d.append(f"vf{i}_{k} f{i}_{k} 0 {{{'vdd' if (f >> k) & 1 else '0'}}}")
    # the loop's own time step, so the preset codes are those of the loop's integration
    # from zero with the supply ramped (uic), as the loop deck starts; the ring enabled after it
    d += [".option method=trap", f".tran {TSTEP} {SWEEP_T} 0 {TSTEP} uic", ".control", "run", common.END_MARK]
    for i in range(len(codes)):
        d += [f"meas tran a{i} when v(co{i})={{vdd/2}} rise=4", f"meas tran b{i} when v(co{i})={{vdd/2}} rise=14",
              f"let fr{i}=10/(b{i}-a{i})", f"print fr{i}"]
    d += [".endc", ".end"]
    logtxt = common.run_ngspice("\n".join(d) + "\n", folder, tag, tstop=SWEEP_T)
    m = common.parse_meas(logtxt)
    return [common.need(m, f"fr{i}")[0] for i in range(len(codes))]


def find_codes(env, behav, ftarget, folder):
    """Band search from the slow end at fine 128, then the fine code by interpolation."""
    if not behav:
        try:
            from . import ring
            r = ring.find_codes(env, ftarget)
            return int(r["coarse"]), int(r["fine"])
        except ImportError:
            pass
    bands = list(range(15, -1, -1))
    fr = vco_sweep(env, behav, [(c, 128) for c in bands], folder, tag="bands")
    table = dict(zip(bands, fr))
    coarse = next((c for c in bands if table[c] >= ftarget), 0)
    f0, f255 = vco_sweep(env, behav, [(coarse, 0), (coarse, 255)], folder, tag="fine")
    # the bank's capacitance, so 1/f, is close to linear in the fine code: interpolate in 1/f
    fine = int(round(255 * (1 / ftarget - 1 / f0) / (1 / f255 - 1 / f0)))
    log(f"loop: bands {', '.join(f'{c}:{table[c]/1e9:.3f}' for c in bands)} GHz; coarse {coarse}, "
        f"fine 0..255 {f0/1e9:.3f}..{f255/1e9:.3f} GHz, fine {fine}")
    return coarse, max(0, min(255, fine))


def deck(env, behav, ndiv, coarse, fine, logic_lines, tstop):
    T = " ".join(f"t{k}" for k in range(15))
    F = " ".join(f"f{k}" for k in range(8))
    d = [f"* meiri-quadlock closed loop, N = {ndiv}, {'behavioural' if behav else 'transistors'}",
         f".include {env.header}", cell_lines(env, behav), parents(),
         # no operating point: with the reference at its zero crossing every ref_buf sits at its
         # trip point and the clocked comparator's DC solution does not converge; the deck
         # starts from zero with the supply ramped in 100 ps (uic)
         "Vdd vdd 0 pwl(0 0 100p {vdd})",
         # 250 MHz sine, 0 dBm available from 50 ohm: 0.632 V peak open-circuit behind 50 ohm
         "Vrf rfs 0 sin(0 0.6325 250meg 0 0 0)", "Rrf rfs ref 50",
         f"xpll vdd 0 ref {T} {F} ring_en div_en ota_en park gsel clk_out refck up pll_analog",
         "Csamp clk_out 0 20f               $ the ADC's sampler, the clock's load (specification)"]
    d += logic_lines
    d += [".option method=trap", f".tran {TSTEP} {tstop:.4e} 0 {TSTEP} uic", ".control", "set wr_singlescale",
          "set wr_vecnames", "run", common.END_MARK,
          f"meas tran pavg avg i(Vdd) from={tstop - WINDOW_CYCLES*TREF:.6e} to={tstop:.6e}",
          "wrdata loop.dat v(xpll.ri) v(xpll.di) v(clk_out) v(xpll.vctrl) v(xpll.vmid) v(up) "
          + " ".join(f"v(f{k})" for k in range(8)),
          "rusage trantime traniter tranpoints",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def fixed_code_lines(coarse, fine, ndiv):
    """Codes held by ideal sources (development only: the bench itself always co-simulates)."""
    L = []
    for k in range(15):
        L.append(f"Vt{k} t{k} 0 {{{'vdd' if k < coarse else '0'}}}")
    for k in range(8):
        L.append(f"Vf{k} f{k} 0 {{{'vdd' if (fine >> k) & 1 else '0'}}}")
    rel = RESET_CYCLES * TREF
    L += [f"Vre ring_en 0 pwl(0 0 {rel:.4e} 0 {rel+20e-12:.4e} {{vdd}})",
          f"Vde div_en 0 pwl(0 0 {rel:.4e} 0 {rel+20e-12:.4e} {{vdd}})",
          f"Voe ota_en 0 pwl(0 0 {rel:.4e} 0 {rel+20e-12:.4e} {{vdd}})",
          f"Vpk park 0 pwl(0 {{vdd}} {rel:.4e} {{vdd}} {rel+20e-12:.4e} 0)",
          f"Vn32 gsel 0 {{{'vdd' if ndiv == 32 else '0'}}}"]
    return L


def logic_lines(folder, vdd, ndiv, coarse, fine, t_rel):
    """The logic, co-simulated: quadlock_ctrl compiled for Icarus and run inside ngspice by d_cosim
    (scripts/qlk/cosim.py).  Reset is held for the first reference cycles; the register block's
    override loads the preset codes at reset (ovr_en = 1).  The logic's clock is REF_I (refck),
    its comparator input the comparator's `up`; its gsel output drives pll_analog's n32.
    """
    from . import cosim
    vvp = cosim.build(folder)
    L = ["* the logic's inputs",
         f"Vrst rst_n 0 pwl(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {{vdd}})",
         f"Vcfg n32 0 {{{'vdd' if ndiv == 32 else '0'}}}", "Vovr ovr_en 0 {vdd}",
         "Vclk clk refck 0", "Vcup cmp_up up 0"]
    for k in range(4):
        L.append(f"Voc{k} ovr_coarse{k} 0 {{{'vdd' if (coarse >> k) & 1 else '0'}}}")
    for k in range(8):
        L.append(f"Vof{k} ovr_fine{k} 0 {{{'vdd' if (fine >> k) & 1 else '0'}}}")
    return L + cosim.instance_lines(vvp, vdd)


def crossings(t, v, level, rising=True):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def analyse(folder, vdd, tstop, ndiv):
    data = np.loadtxt(folder / "loop.dat", skiprows=1)
    t = data[:, 0]
    ri, di, clk = data[:, 1], data[:, 2], data[:, 3]
    t0 = tstop - WINDOW_CYCLES * TREF
    tr = crossings(t, ri, vdd / 2)
    td = crossings(t, di, vdd / 2)
    tr = tr[(tr >= t0) & (tr < tstop)]
    td = td[(td >= t0 - TREF / 2) & (td < tstop + TREF / 2)]
    res = {"n_ref": len(tr), "n_div": len(td)}
    if len(tr) < WINDOW_CYCLES - 1 or len(td) < WINDOW_CYCLES - 1:
        return None, res
    per = np.diff(td)
    errs = []
    for x in tr:
        j = np.argmin(np.abs(td - x))
        errs.append(td[j] - x)
    errs = np.array(errs)
    res.update(div_period_max_dev=float(np.max(np.abs(per - TREF)) / TREF), phase_err_pp=float(np.ptp(errs)))
    locked = res["div_period_max_dev"] < 0.01 and np.max(np.abs(errs)) < TREF / 8
    if not locked:
        return None, res
    tc = crossings(t, clk, vdd / 2)
    tc = tc[(tc >= t0) & (tc < tstop)]
    k = np.arange(len(tc))
    A = np.vstack([k, np.ones_like(k)]).T
    (tout, c0), *_ = np.linalg.lstsq(A, tc, rcond=None)
    dev = tc - (k * tout + c0)
    phi = 2 * math.pi * dev / tout                    # output phase deviation, rad
    span = tc[-1] - tc[0]
    spurs = {}
    for m in (1, 2, 4):
        fm = m * FREF
        # sideband of small-angle PM: beta/2, beta = peak phase deviation at fm
        z = np.sum(phi * np.exp(-2j * math.pi * fm * tc)) * 2 / len(tc)
        spurs[m] = 20 * math.log10(max(abs(z) / 2, 1e-12))
    res.update(tout=tout, spurs=spurs, phase_error_ps=float(np.mean(errs)) * 1e12, span=span,
               vctrl_mean=float(np.mean(data[(t >= t0), 4])), vmid_mean=float(np.mean(data[(t >= t0), 5])))
    return True, res


def main(env, args):
    behav = getattr(args, "behav", False)
    for r in args.rest or []:
        if r.startswith("swap="):
            SWAP.update(x for x in r[5:].split(",") if x)
    ndiv = env.ndiv
    if ndiv not in (28, 32):
        raise common.SimError(f"N={ndiv} is not allowed: N is 28 or 32")
    folder = Path(env.dir)
    ftarget = ndiv * FREF
    coarse, fine = find_codes(env, behav, ftarget, folder)
    tstop = (RESET_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES) * TREF + 0.3 * TREF
    if "fixed" in (args.rest or []):
        logic = fixed_code_lines(coarse, fine, ndiv)
    else:
        logic = logic_lines(folder, env.vdd, ndiv, coarse, fine, RESET_CYCLES * TREF)
    text = deck(env, behav, ndiv, coarse, fine, logic, tstop)
    logtxt = common.run_ngspice(text, folder, "loop", tstop=tstop)
    meas = common.parse_meas(logtxt)
    pavg, = common.need(meas, "pavg")
    ok, res = analyse(folder, env.vdd, tstop, ndiv)
    log(f"loop: preset coarse {coarse} fine {fine}; {res}")
    cost = re.findall(r"^\s*(Transient (?:analysis time|timepoints|iterations)[^=]*)=\s*(\S+)", logtxt, re.M)
    log("loop: simulation cost (ngspice rusage): " + "; ".join(f"{k.strip()} {v}" for k, v in cost))
    if not ok:
        common.figure("locked", 0)
        return 0
    common.figure("spur_fref_dbc", res["spurs"][1], "{:.2f}")
    common.figure("spur_2fref_dbc", res["spurs"][2], "{:.2f}")
    common.figure("spur_4fref_dbc", res["spurs"][4], "{:.2f}")
    common.figure("phase_error_ps", abs(res["phase_error_ps"]), "{:.3f}")
    common.figure("power_mw", -pavg * env.vdd * 1e3, "{:.4f}")
    return 0
