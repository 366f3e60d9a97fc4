import sys

from . import common

F_REF = 250e6
T_REF = 1.0 / F_REF
SETTLE = 10          # reference cycles before the measurement
MEASURE = 2          # reference cycles measured
RAMP = 4             # reference cycles of amplitude ramp
VOC = 0.632          # open-circuit peak of 0 dBm available from 50 ohm
STEP = 1e-12         # max time step: ~1/5 of the fastest (ff) output edge; 2 ps stopped at ff (design notes)

SIGNALS = ["ri", "rib", "rq", "rqb", "rl", "rlb", "vmid", "i(vsref)"]


def deck(env):
    t_stop = (SETTLE + MEASURE) * T_REF
    t_ramp = RAMP * T_REF
    return common.deck_head(env, "meiri-quadlock reference path: ref_ppf, 3 x ref_buf, bias_cgm") + f"""
* supplies: the reference path's supply runs through Vsref to measure its power
Vdd vdd 0 {{vdd}}
Vsref vdd vdd_ref 0
Ven en 0 {{vdd}}
* reference: 0 dBm available from 50 ohm, amplitude raised over {RAMP} cycles, so that the
* coupling capacitors start without the offset of a sine switched on at full amplitude
Bsrc src 0 V = {VOC}*sin(2*pi*{F_REF:g}*time)*(time < {t_ramp:g} ? 0.5*(1-cos(pi*time/{t_ramp:g})) : 1)
Rsrc src ref 50
Xppf vdd_ref 0 ref ppi ppq ppl ref_ppf
* I buffer: REF_I = out, REF_Ib = outb
Xbi vdd_ref 0 ppi ri rib ref_buf
* Q buffer: REF_Q = out (ppq lags ppi by 90 deg), REF_Qb = outb
Xbq vdd_ref 0 ppq rq rqb ref_buf
* late clock for the comparator and the logic: ppl = ref/2 rises T/8 after REF_I
Xbl vdd_ref 0 ppl rl rlb ref_buf
Xbias vdd 0 en vbn vbp vbias vmid bias_cgm
* detector load on each output: 4 fins of gate and 0.5 fF of wire
.subckt qlk_refload vdd vss g
Nn o g vss vss nmos_lvt nfin=2
Np o g vdd vdd pmos_lvt nfin=2
Cw g vss 0.5f
.ends qlk_refload
XLi vdd 0 ri qlk_refload
XLib vdd 0 rib qlk_refload
XLq vdd 0 rq qlk_refload
XLqb vdd 0 rqb qlk_refload
XLl vdd 0 rl qlk_refload
XLlb vdd 0 rlb qlk_refload
.option method=trap
.control
tran 1p {t_stop:g} 0 {STEP:g}
{common.END_MARK}
set wr_singlescale
set wr_vecnames
wrdata refpath.dat {' '.join('v(%s)' % s if not s.startswith('i(') else s for s in SIGNALS)}
.endc
.end
"""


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


def main(env, args):
    common.run_ngspice(deck(env), env.dir, "refpath", tstop=(SETTLE + MEASURE) * T_REF)
    t, v = load(env.dir / "refpath.dat")
    if t[-1] < (SETTLE + MEASURE) * T_REF * 0.999:
        raise common.SimError(f"refpath run stopped at {t[-1]*1e9:.2f} ns")
    mid = env.vdd / 2
    skew = {"i": 0.0, "q": 0.0}
    duty = {"i": [], "q": []}
    rise = {}
    for k in range(SETTLE, SETTLE + MEASURE):
        t0 = k * T_REF
        r = {n: one(t, v[n], mid, True, t0, n) for n in ("ri", "rib", "rq", "rqb", "rl")}
        f = {n: one(t, v[n], mid, False, t0, n) for n in ("ri", "rib", "rq", "rqb")}
        for p, o, ob in (("i", "ri", "rib"), ("q", "rq", "rqb")):
            # outb's falling crossing minus out's rising crossing, and the other edge
            s1 = wrap(f[ob] - r[o])
            s2 = wrap(r[ob] - f[o])
            skew[p] = max(skew[p], abs(s1), abs(s2))
            duty[p].append(((f[o] - r[o]) % T_REF) / T_REF * 100.0)
        rise = {n: (r[n] - t0) for n in r}
    ri, rq = rise["ri"], rise["rq"]
    iq_error = wrap(rq - ri - T_REF / 4)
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
    common.figure("iq_error_ps", iq_error * 1e12)
    common.figure("skew_i_ps", skew["i"] * 1e12)
    common.figure("skew_q_ps", skew["q"] * 1e12)
    common.figure("duty_i_pct", sum(duty["i"]) / len(duty["i"]))
    common.figure("duty_q_pct", sum(duty["q"]) / len(duty["q"]))
    common.figure("vmid_ripple_mv", vmid_pp * 1e3)
    common.figure("ref_power_mw", p_ref * 1e3)
    return 0
