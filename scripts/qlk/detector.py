import cmath
import math
import sys
from pathlib import Path

from . import common

F_REF = 250e6
T = 1 / F_REF
TR = 5e-12          # 0-100 % edge of the ideal pulses
T0 = 1e-9           # first REF_I rising edge
TMAX = 10e-12       # largest time step: 400 a reference cycle; the pulses' corners are breakpoints
SIGS = ["refi", "refib", "refq", "refqb", "divi", "divib", "divq", "divqb"]
SKEW = 10e-12       # DR-7: each edge late by 10 ps in turn
KPD_POINTS = [-5e-12, 0.0, 5e-12]    # near balance: the OTA input stays within 5 mV of its centre
CHECK_POINTS = [-20e-12, 20e-12]     # linearity check, reported on stderr only
# the running state of bias_cgm's loop (its other solution carries no current)
NODESET = ".nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35"
VBN_MIN = 0.2       # below it the bias is not running
# qspd's common-mode loop starts from its operating point at the static balanced inputs and has
# only a slow pole to move: its time constant is at most CM_TAU cycles (unity gain 0.4 MHz at ss,
# 100 C), so the common mode's drift a cycle in the ripple run, times CM_TAU, is what the run's
# figures can still be off by; more than CM_UNSETTLED means the loop has not settled in the run
CM_TAU = 100
CM_UNSETTLED = 0.5e-3


def say(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def pulses(vdd, d, skew=None, nmos_static=False):
    """The eight detector inputs. d: DIV delay (s); skew: extra delay (s) of single signals."""
    skew = skew or {}
    rise = {"refi": T0, "refq": T0 + T / 4, "divi": T0 + d, "divq": T0 + T / 4 + d}
    lines = []
    for sig in SIGS:
        inverse = sig.endswith("b")
        base = sig[:-1] if inverse else sig
        if nmos_static and base == "divi":
            # NMOS path steered by REF_Q alone: a 50 % square at f_ref, with no 2 f_ref term and
            # the same average current in each output, so the 2 f_ref left is the PMOS path's
            lines.append(f"V{sig} {sig} 0 {vdd if inverse else 0}")
            continue
        td = rise[base] + skew.get(sig, 0.0) - TR / 2
        v1, v2 = (vdd, 0) if inverse else (0, vdd)
        lines.append(f"V{sig} {sig} 0 PULSE({v1} {v2} {td:.6e} {TR:.3e} {TR:.3e} {T/2-TR:.6e} {T:.6e})")
    return lines


def bench_core(env, gsel=1):
    """Supplies, a bias_cgm instance and the three cells: qspd outp to ota inp, ota out to the filter.

    qspd's tails mirror bias_cgm's vbp and vbn, the OTA's tail its vbias, and qspd's loads return
    to its VMID, as in pll_analog; each cell has a supply of its own for its power."""
    v = env.vdd
    return [
        f"Vdq vddq 0 {v}", f"Vdo vddo 0 {v}", f"Vdl vddl 0 {v}", f"Vdb vddb 0 {v}",
        "Xb vddb 0 vddb vbn vbp vbias vmid bias_cgm", NODESET,
        f"Ven en 0 {v}", f"Vgsel gsel 0 {v if gsel else 0}", "Vpark park 0 0",
        "Xq vddq 0 refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn qspd",
        "Xo vddo 0 outp outn en gsel vbias lfin ota",
        "Xl vddl 0 lfin park vref vctrl loop_filter",
    ]


def run_tran(env, name, d, settle, avg, skew=None, nmos_static=False, wave=False):
    """One transient: `settle` cycles, then averages over `avg` whole cycles."""
    t1 = T0 + settle * T
    t2 = t1 + avg * T
    lines = [common.deck_head(env, f"detector {name}").rstrip()]
    lines += bench_core(env) + pulses(env.vdd, d, skew, nmos_static)
    lines += [
        ".option method=trap",
        "Epd vpd 0 outp outn 1",
        "Elf vlf 0 vctrl vref 1",
        "Bcm vcm 0 V=(v(outp)+v(outn))/2-v(vmid)",
        ".save v(vpd) v(vlf) v(vcm) v(vbn) i(vdq) i(vdo)",
        f".meas tran vpd AVG v(vpd) from={t1:.6e} to={t2:.6e}",
        f".meas tran vcm AVG v(vcm) from={t1:.6e} to={t2:.6e}",
        f".meas tran vcm_first AVG v(vcm) from={t1:.6e} to={t1 + T:.6e}",
        f".meas tran vcm_last AVG v(vcm) from={t2 - T:.6e} to={t2:.6e}",
        f".meas tran vlf AVG v(vlf) from={t1:.6e} to={t2:.6e}",
        f".meas tran iq AVG i(vdq) from={t1:.6e} to={t2:.6e}",
        f".meas tran io AVG i(vdo) from={t1:.6e} to={t2:.6e}",
        f".meas tran vbn AVG v(vbn) from={t1:.6e} to={t2:.6e}",
        ".control",
        "set wr_singlescale",
        f"tran {TMAX:.3e} {t2:.6e} 0 {TMAX:.3e}",
    ]
    if wave:
        lines.append(f"wrdata {name}.dat v(vlf) v(vpd)")
    lines += [".endc", ".end", ""]
    log = common.run_ngspice("\n".join(lines), env.dir, name)
    m = common.parse_meas(log)
    vpd, vcm, vlf, iq, io, vbn, first, last = common.need(m, "vpd", "vcm", "vlf", "iq", "io", "vbn",
                                                          "vcm_first", "vcm_last")
    if vbn < VBN_MIN:
        raise common.SimError(f"detector {name}: bias_cgm's vbn is {vbn:.3f} V, the bias is not running")
    out = {"vpd": vpd, "vcm": vcm, "vlf": vlf, "pq": -iq * env.vdd, "po": -io * env.vdd,
           "cm_drift": (last - first) / max(1, avg - 1)}
    if wave:
        out["wave"] = read_wave(Path(env.dir) / f"{name}.dat", t1, t2)
    return out


def read_wave(path, t1, t2):
    if not path.exists():
        raise common.SimError(f"no waveform file {path}")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            continue
    inside = [r for r in rows if len(r) >= 3 and t1 < r[0] < t2]
    if len(inside) < 100:
        raise common.SimError(f"waveform {path} holds {len(inside)} points in the window")
    # the window's ends, interpolated, so that the Fourier terms span exactly whole cycles
    return [at(rows, t1)] + inside + [at(rows, t2)]


def at(rows, t):
    """The row interpolated at time t."""
    for a, b in zip(rows, rows[1:]):
        if a[0] <= t <= b[0] and b[0] > a[0]:
            w = (t - a[0]) / (b[0] - a[0])
            return [t] + [ya + w * (yb - ya) for ya, yb in zip(a[1:], b[1:])]
    raise common.SimError(f"time {t:.4g} s is outside the waveform")


def harmonic(rows, col, f, t1, t2):
    """Peak amplitude of the component at f of column col over [t1, t2], piecewise-linear data."""
    w = 2 * math.pi * f
    acc = 0j
    for (ta, *va), (tb, *vb) in zip(rows, rows[1:]):
        h = tb - ta
        if h <= 0:
            continue
        ya, yb = va[col], vb[col]
        # exact integral of a straight line times exp(-jwt) over [ta, tb]
        ea, eb = cmath.exp(-1j * w * ta), cmath.exp(-1j * w * tb)
        k = (yb - ya) / h
        acc += (ya * ea - yb * eb) / (1j * w) + k * (eb - ea) / (w * w)
    return abs(acc) * 2 / (t2 - t1)


def cm_unsettled(drift):
    """What the common mode can still move after a run that drifts `drift` (V) a cycle."""
    return abs(drift) * CM_TAU


def fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def run_dc_ac(env):
    """OTA and filter alone: DC transfer at both gsel, and the filter's pole with the OTA on."""
    v = env.vdd
    lines = [common.deck_head(env, "detector ota dc and filter ac").rstrip()]
    lines += [
        f"Vdo vddo 0 {v}", f"Vdl vddl 0 {v}", f"Vdb vddb 0 {v}",
        "Xb vddb 0 vddb vbn vbp vbias vmid bias_cgm", NODESET,
        "Vid vd 0 0", "Ep inp vmid vd 0 0.5", "En inn vmid vd 0 -0.5",
        f"Ven en 0 {v}", f"Vgsel gsel 0 {v}", "Vpark park 0 0",
        "Iac 0 lfin DC 0 AC 1",
        "Xo vddo 0 inp inn en gsel vbias lfin ota",
        "Xl vddl 0 lfin park vref vctrl loop_filter",
        ".control",
        "set wr_singlescale",
        "dc vid -0.02 0.02 0.0005",
        "let vlf = v(vctrl)-v(vref)",
        "wrdata dc1.dat vlf",
        "alter vgsel dc=0",
        "dc vid -0.02 0.02 0.0005",
        "let vlf = v(vctrl)-v(vref)",
        "wrdata dc0.dat vlf",
        f"alter vgsel dc={v}",
        "ac dec 40 1e6 1e10",
        "wrdata ac.dat vm(vctrl)",
        # enable and park, OTA driven to full scale: off must leave VCTRL on VREF, park must hold it
        "alter vid dc=0.1",
        "op",
        "let lf_full = v(vctrl)-v(vref)",
        "print lf_full",
        "alter ven dc=0",
        "op",
        "let lf_en0 = v(vctrl)-v(vref)",
        "print lf_en0",
        f"alter ven dc={v}",
        f"alter vpark dc={v}",
        "op",
        "let lf_park = v(vctrl)-v(vref)",
        "print lf_park",
        "rusage",
        ".endc", ".end", ""]
    log = common.run_ngspice("\n".join(lines), env.dir, "ota_dc_ac")
    full, en0, park = common.need(common.parse_meas(log), "lf_full", "lf_en0", "lf_park")
    d = Path(env.dir)

    def table(name):
        p = d / name
        if not p.exists():
            raise common.SimError(f"no data file {p}")
        rows = []
        for line in p.read_text().splitlines():
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                continue
        if len(rows) < 10:
            raise common.SimError(f"{p}: too few points")
        return rows

    def zero_and_slope(rows):
        for (xa, ya), (xb, yb) in zip(rows, rows[1:]):
            if ya <= 0 <= yb or yb <= 0 <= ya:
                x0 = xa - ya * (xb - xa) / (yb - ya)
                near = [(x, y) for x, y in rows if abs(x - x0) <= 2.0e-3]
                return x0, fit([x for x, _ in near], [y for _, y in near])[0]
        raise common.SimError("VCTRL never crosses VREF within +-20 mV of OTA input")

    off1, g1 = zero_and_slope([r[:2] for r in table("dc1.dat")])
    off0, g0 = zero_and_slope([r[:2] for r in table("dc0.dat")])
    ac = [r[:2] for r in table("ac.dat")]
    z0 = ac[0][1]
    pole = None
    for (fa, za), (fb, zb) in zip(ac, ac[1:]):
        if za >= z0 / math.sqrt(2) > zb:
            pole = fa * (fb / fa) ** (math.log(za / (z0 / math.sqrt(2))) / math.log(za / zb))
            break
    if pole is None:
        raise common.SimError("filter response never falls 3 dB below its DC value")
    return {"off1": off1, "g1": g1, "off0": off0, "g0": g0, "pole": pole, "z0": z0,
            "full": full, "en0": en0, "park": park}


def main(env, args):
    rad = 2 * math.pi / T                       # radians per second of delay

    # gain and balance: delays near balance, settled over 6 cycles (5 R_lf*C_lf), averaged over 2
    pts = {}
    for d in sorted(KPD_POINTS + CHECK_POINTS):
        r = run_tran(env, f"kpd_{d*1e12:+.0f}ps", d, settle=6, avg=2)
        pts[d] = r
        say(f"d = {d*1e12:+.1f} ps: vpd {r['vpd']*1e3:.3f} mV, vctrl-vref {r['vlf']*1e3:.3f} mV, "
            f"cm {r['vcm']*1e3:.2f} mV")
    kpd, c_pd = fit([d * rad for d in KPD_POINTS], [pts[d]["vpd"] for d in KPD_POINTS])
    kpdg, _ = fit([d * rad for d in KPD_POINTS], [pts[d]["vlf"] for d in KPD_POINTS])
    if kpd <= 0 or kpdg <= 0:
        raise common.SimError(f"wrong sense: kpd {kpd:.4g}, kpdg {kpdg:.4g} V/rad")
    balance = -c_pd / kpd / rad
    for d in CHECK_POINTS:
        say(f"linearity at {d*1e12:+.0f} ps: qspd {pts[d]['vpd']/(kpd*d*rad):.3f}, "
            f"to VCTRL {pts[d]['vlf']/(kpdg*d*rad):.3f} of the small-signal line")

    # balance shift of each edge: qspd output only, it settles in a few R_L*C_D
    v0 = run_tran(env, "skew_none", 0.0, settle=2, avg=2)["vpd"]
    shifts = {}
    for sig in SIGS:
        vs = run_tran(env, f"skew_{sig}", 0.0, settle=2, avg=2, skew={sig: SKEW})["vpd"]
        shifts[sig] = -(vs - v0) / (kpd * rad) / SKEW

    # ripple at the balance point: full detector, then the NMOS path held static.  The ratio is
    # taken at the OTA input because one path alone drives the OTA far past its linear range.
    db = round(balance * 1e14) / 1e14
    t1, t2 = T0 + 6 * T, T0 + 10 * T
    full = run_tran(env, "ripple_full", db, settle=6, avg=4, wave=True)
    one = run_tran(env, "ripple_onepath", db, settle=6, avg=4, nmos_static=True, wave=True)
    a2_full = harmonic(full["wave"], 0, 2 * F_REF, t1, t2)
    a4_full = harmonic(full["wave"], 0, 4 * F_REF, t1, t2)
    a2_one = harmonic(one["wave"], 0, 2 * F_REF, t1, t2)
    a2_pd_full = harmonic(full["wave"], 1, 2 * F_REF, t1, t2)
    a2_pd_one = harmonic(one["wave"], 1, 2 * F_REF, t1, t2)
    if a2_pd_full <= 0 or a2_pd_one <= 0:
        raise common.SimError("no 2 f_ref term found at the qspd output")
    rest = cm_unsettled(full["cm_drift"])
    say(f"common mode at balance {full['vcm']*1e3:.3f} mV from VMID, drifting "
        f"{full['cm_drift']*1e6:.2f} uV a cycle: within {rest*1e3:.3f} mV of its end ({CM_TAU} cycles)")
    if rest > CM_UNSETTLED:
        raise common.SimError(f"qspd's common-mode loop has not settled in the run: {rest*1e3:.2f} mV to go")
    say(f"VCTRL 2f: full {a2_full*1e6:.2f} uV, one path {a2_one*1e6:.2f} uV; qspd out 2f: "
        f"full {a2_pd_full*1e6:.2f} uV, one path {a2_pd_one*1e6:.2f} uV "
        f"({20*math.log10(a2_pd_full/a2_pd_one):.1f} dB)")

    dc = run_dc_ac(env)
    say(f"OTA + filter DC gain {dc['g1']:.4f} V/V (gsel=1), {dc['g0']:.4f} (gsel=0); "
        f"offset {dc['off1']*1e3:.3f} / {dc['off0']*1e3:.3f} mV; R_lf seen {dc['z0']:.1f} ohm")
    say(f"OTA at full scale: VCTRL-VREF {dc['full']*1e3:.2f} mV on, {dc['en0']*1e6:.2f} uV with en = 0, "
        f"{dc['park']*1e3:.3f} mV parked")
    say(f"power at balance: qspd {full['pq']*1e3:.4f} mW, ota {full['po']*1e3:.4f} mW")

    common.figure("kpd_v_per_rad", kpd)
    common.figure("kpdg_v_per_rad", kpdg)
    common.figure("g_ratio_n28", dc["g0"] / dc["g1"])
    common.figure("balance_ps", balance * 1e12)
    for sig in SIGS:
        common.figure(f"shift_{sig}_ps_per_ps", shifts[sig])
    common.figure("ripple_2f_db", 20 * math.log10(a2_pd_full / a2_pd_one))
    common.figure("ripple_4f_mv", a4_full * 1e3)
    common.figure("lf_pole_mhz", dc["pole"] / 1e6)
    common.figure("ota_offset_mv", dc["off1"] * 1e3)
    common.figure("det_power_mw", (full["pq"] + full["po"]) * 1e3)
    common.figure("cm_offset_mv", full["vcm"] * 1e3)
    return 0
