import math
import sys

from . import common

T = 4e-9            # reference period
TR = 20e-12         # clock edges
T_AZ_FALL = 1.5e-9  # az falls (REF_I rises) ...
T_CK_RISE = 2.0e-9  # ... and ck rises T/8 later
STEP = 2e-12        # about 1/10 of an edge, 1/2000 of the period
BISECT = 14         # decisions of the offset search: 20 mV / 2^14 = 1.2 uV resolution
SPAN_MV = 10.0      # the offset search starts at +-SPAN_MV
OVERDRIVE_MV = 10.0
KICK_CYCLES = 8
KICK_DRIVE_MV = 5.0
R_LF = 2.8e3        # loop_filter's Thevenin resistance, to set the kickback run's drive current
GAP_SETTLE = 20     # cycles before the first window: a second mode, 10 to 13 ns, dies out (8 left 1.6 uV at ss)
GAP_WINDOW = 4      # cycles a window; three windows along VREF's pole, extrapolated to its end
GAP_TAU = (30e-9, 150e-9)   # VREF's pole, 28 kohm on about 2.4 pF: 45 (ff) to 95 ns (ss) seen


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def clocks():
    # az = REF_Ib, ck = REF_CK_LATE; every deck starts in the zeroing phase
    w = T / 2 - TR
    return (f"vaz az 0 PULSE({{vdd}} 0 {T_AZ_FALL} {TR} {TR} {w} {T})\n"
            f"vck ck 0 PULSE(0 {{vdd}} {T_CK_RISE} {TR} {TR} {w} {T})\n")


def deck(env, title, body, tstop):
    return (common.deck_head(env, title)
            + ".option method=trap\n"
            + "vdd vdd 0 {vdd}\n"
            + clocks()
            + "X1 vdd 0 vctrl vref ck az up cmp_sa\n"
            + body
            + f".tran {STEP} {tstop} 0 {STEP}\n.end\n")


def decide(env, dv_mv, k):
    """The comparator's second decision with vctrl = vref + dv_mv (ideal sources): 1 or 0."""
    t_read = T_CK_RISE + T + 1.8e-9
    body = ("vref vref 0 {vdd/2}\n"
            f"vin vctrl 0 {{vdd/2 + {dv_mv * 1e-3:.9e}}}\n"
            f".meas tran upv FIND v(up) AT={t_read}\n"
            f".meas tran o1v FIND v(x1.o1) AT={t_read}\n"
            f".meas tran o2v FIND v(x1.o2) AT={t_read}\n")
    lg = common.run_ngspice(deck(env, f"cmp_sa offset step {k}", body, t_read + 0.1e-9),
                            env.dir, f"offset_{k:02d}")
    upv, o1, o2 = common.need(common.parse_meas(lg), "upv", "o1v", "o2v")
    # a decision is a full-swing latch: anything in between is a run that did not decide
    if min(o1, o2) > 0.2 * env.vdd or not (upv < 0.1 * env.vdd or upv > 0.9 * env.vdd):
        raise common.SimError(f"no clean decision at {dv_mv:+.4f} mV (up={upv:.3f}, o1={o1:.3f}, o2={o2:.3f})")
    return 1 if upv > env.vdd / 2 else 0


def offset(env):
    lo, hi = -SPAN_MV, SPAN_MV
    if decide(env, hi, 0) != 1 or decide(env, lo, 1) != 0:
        raise common.SimError(f"comparator does not resolve +-{SPAN_MV} mV the right way round")
    for k in range(BISECT):
        mid = 0.5 * (lo + hi)
        if decide(env, mid, k + 2):
            hi = mid
        else:
            lo = mid
        log(f"offset search {k}: [{lo:+.4f}, {hi:+.4f}] mV")
    return 0.5 * (lo + hi)


def delay(env, off_mv):
    """ck rising to up settled (90 % rising, 10 % falling) at 10 mV beyond the trip point, slower way."""
    worst = 0.0
    for sense, dv, q0 in (("rise", OVERDRIVE_MV, 0), ("fall", -OVERDRIVE_MV, 1)):
        frac = 0.9 if sense == "rise" else 0.1
        body = ("vref vref 0 {vdd/2}\n"
                f"vin vctrl 0 {{vdd/2 + {(off_mv + dv) * 1e-3:.9e}}}\n"
                f".ic v(x1.q)={q0 * env.vdd} v(x1.qb)={(1 - q0) * env.vdd}\n"
                f".meas tran tck WHEN v(ck)={env.vdd / 2} RISE=1\n"
                f".meas tran tup WHEN v(up)={frac * env.vdd} {sense.upper()}=1\n")
        lg = common.run_ngspice(deck(env, f"cmp_sa delay {sense}", body, T_CK_RISE + 1.5e-9),
                                env.dir, f"delay_{sense}")
        tck, tup = common.need(common.parse_meas(lg), "tck", "tup")
        d = (tup - tck) * 1e12
        log(f"delay {sense}: {d:.1f} ps")
        worst = max(worst, d)
    return worst


def kickback_power(env):
    """VCTRL's largest excursion (mV) from a twin loop_filter without the comparator, and power.

    Both filters carry the same current into `in`, KICK_DRIVE_MV above their rest, as an OTA
    would; the comparator reads VCTRL against its own filter's VREF, so it decides up."""
    t0, t1 = (KICK_CYCLES - 2) * T, KICK_CYCLES * T
    i_drive = KICK_DRIVE_MV * 1e-3 / R_LF
    body = ("vdl vddl 0 {vdd}\nvpark park 0 0\n"
            f"Idrv 0 lfin {i_drive:.6e}\nIdrv0 0 lfin0 {i_drive:.6e}\n"
            "Xf vddl 0 lfin park vref vctrl loop_filter\n"
            "Xf0 vddl 0 lfin0 park vref0 vctrl0 loop_filter\n"
            "Bkick kick 0 V=v(vctrl)-v(vctrl0)\n"
            f".ic v(x1.q)=0 v(x1.qb)={env.vdd}\n"
            f".meas tran kmax MAX v(kick) FROM={t0} TO={t1}\n"
            f".meas tran kmin MIN v(kick) FROM={t0} TO={t1}\n"
            f".meas tran iavg AVG i(vdd) FROM={t0} TO={t1}\n"
            f".meas tran kop FIND v(kick) AT={STEP}\n"
            f".meas tran upv FIND v(up) AT={t1 - 0.1e-9}\n")
    lg = common.run_ngspice(deck(env, "cmp_sa kickback and power", body, t1), env.dir, "kickback")
    kmax, kmin, iavg, upv, kop = common.need(common.parse_meas(lg), "kmax", "kmin", "iavg", "upv", "kop")
    if upv < 0.9 * env.vdd:
        raise common.SimError(f"kickback run: up = {upv:.3f} V at +{KICK_DRIVE_MV} mV, expected 1")
    log(f"kickback: vctrl - its twin from {kmin*1e3:+.4f} to {kmax*1e3:+.4f} mV "
        f"(at the operating point, leakage only: {kop*1e3:+.4f} mV)")
    return max(abs(kmax), abs(kmin)) * 1e3, -iavg * env.vdd * 1e3


def settled(x1, x2, x3, window):
    """The end of a single-pole settle from its means over three successive equal windows
    (Aitken's delta-squared), and the pole's time constant. Means that do not step towards one
    level by a ratio that a pole in GAP_TAU gives are not one exponential: SimError."""
    d1, d2 = x2 - x1, x3 - x2
    if d1 == 0 or not 0 < d2 / d1 < 1:
        raise common.SimError(f"reference gap: window means {x1:.7g}, {x2:.7g}, {x3:.7g} do not settle "
                              "as one exponential")
    ratio = d2 / d1
    tau = -window / math.log(ratio)
    if not GAP_TAU[0] <= tau <= GAP_TAU[1]:
        raise common.SimError(f"reference gap: the windows settle with tau {tau * 1e9:.1f} ns, outside "
                              f"VREF's {GAP_TAU[0] * 1e9:g} to {GAP_TAU[1] * 1e9:g} ns")
    return x3 + d2 * ratio / (1 - ratio), tau


def vref_gap(env):
    """VCTRL - VREF (mV) at the comparator's pins: the filter with the OTA off, the comparator
    clocked at f_ref on its real reference. A gap needs an OTA current to hold it in lock."""
    starts = [T_CK_RISE + (GAP_SETTLE + k * GAP_WINDOW) * T for k in range(3)]
    t1 = starts[-1] + GAP_WINDOW * T
    lines = [common.deck_head(env, "cmp_sa reference gap").rstrip(), ".option method=trap",
             "vdd vdd 0 {vdd}", clocks().rstrip(),
             "Xb vdd 0 vdd vbn vbp vbias vmid bias_cgm",
             # the running state of bias_cgm's loop (its other solution carries no current)
             ".nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35",
             "ven en 0 0", "vgsel gsel 0 {vdd}", "vpark park 0 0",
             "Xo vdd 0 vmid vmid en gsel vbias lfin ota",
             "Xf vdd 0 lfin park vref vctrl loop_filter",
             "X1 vdd 0 vctrl vref ck az up cmp_sa"]
    # the difference itself: 7 digits of VCTRL and VREF alone leave 0.1 uV, too coarse to extrapolate
    lines += [f".meas tran gap{k} AVG par('v(vctrl)-v(vref)') FROM={t:.6e} TO={t + GAP_WINDOW * T:.6e}"
              for k, t in enumerate(starts)]
    lines += [f".meas tran vr AVG v(vref) FROM={starts[-1]:.6e} TO={t1:.6e}",
              f".meas tran vm AVG v(vmid) FROM={starts[-1]:.6e} TO={t1:.6e}",
              f".meas tran vbn AVG v(vbn) FROM={starts[0]:.6e} TO={t1:.6e}",
              f".meas tran o1min MIN v(x1.o1) FROM={t1 - T:.6e} TO={t1:.6e}",
              f".meas tran o2min MIN v(x1.o2) FROM={t1 - T:.6e} TO={t1:.6e}",
              # 8 ps steps lose the latch's regeneration beside bias_cgm and the OTA (time step too small)
              f".tran {2 * STEP} {t1:.6e} 0 {2 * STEP}", ".end", ""]
    lg = common.run_ngspice("\n".join(lines), env.dir, "vref_gap")
    x1, x2, x3, vr, vm, vbn, o1, o2 = common.need(common.parse_meas(lg), "gap0", "gap1", "gap2", "vr", "vm",
                                                   "vbn", "o1min", "o2min")
    if vbn < 0.2:
        raise common.SimError(f"reference gap run: bias_cgm's vbn is {vbn:.3f} V, the bias is not running")
    # clocked: one side of the StrongARM falls in each decision
    if min(o1, o2) > 0.2 * env.vdd:
        raise common.SimError(f"reference gap run: the comparator did not decide (o1 {o1:.3f}, o2 {o2:.3f} V)")
    gap, tau = settled(x1, x2, x3, GAP_WINDOW * T)
    log(f"reference: VREF {vr*1e3:.3f} mV, VMID {vm*1e3:.3f} mV (VREF - VMID {(vr-vm)*1e3:+.3f} mV); "
        f"VCTRL - VREF over the windows {x1*1e3:+.5f}, {x2*1e3:+.5f}, {x3*1e3:+.5f} mV, "
        f"settled {gap*1e3:+.5f} mV (tau {tau*1e9:.1f} ns)")
    return gap * 1e3


def main(env, args):
    from . import ring
    if "cmp_sa" not in env.netlist_text:
        raise common.SimError("cmp_sa is not in the netlist")
    # offset and kickback rows are judged at the corner's own temperature, the reference gap's
    # at the temperatures its row states: a run runs only what is judged at its temperature
    own = ring.corner_temp(env.corner)
    gap_temps = ring.row_temps("comparator.vref_gap_mv")
    # ss at 100 C and ff at 0 C are two of signoff's points each: the corner's own and the gap row's
    kind = ring.point(env)
    at_own = own is None or (own == env.temp and kind != "stated")
    at_gap = own is None or not gap_temps or (env.temp in gap_temps and kind != "corner")
    log(f"comparator: corner {env.corner}, {env.temp:g} C: "
        + ", ".join(n for n, run in (("offset, delay, kickback and power", at_own), ("reference gap", at_gap)) if run))
    if at_own:
        off = offset(env)
        dly = delay(env, off)
        kick, pwr = kickback_power(env)
    if at_gap:
        gap = vref_gap(env)
    if at_own:
        common.figure("cmp_offset_mv", off)
        common.figure("cmp_kickback_mv", kick)
        common.figure("cmp_delay_ps", dly)
        common.figure("cmp_power_mw", pwr)
    if at_gap:
        common.figure("vref_gap_mv", gap)
    return 0
