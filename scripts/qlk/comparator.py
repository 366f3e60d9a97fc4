import math
import sys
from pathlib import Path

import numpy as np

from . import common

T = 4e-9            # reference period
TR = 20e-12         # clock edges
T_AZ_FALL = 1.5e-9  # az falls (REF_I rises) ...
T_CK_RISE = 2.0e-9  # ... and ck rises T/8 later
STEP = 2e-12        # about 1/10 of an edge, 1/2000 of the period
R_L = 32e3          # qspd's load on each output: the comparator's source resistance
KPD = 0.63          # V/rad, the detector's gain, to give the threshold as a phase
F_REF = 1 / T
CM_ENDS_MV = (-20.0, 20.0)  # the detector's output common mode about VMID that its own loop allows
OVERDRIVE_MV = 10.0
F_LOSS = 20e6       # the detector's Kpd is judged at the loop's bandwidth end

# the servo: an ideal integrator steps the differential source by the decision each cycle, in
# gears from ck's first rise (cycles, mV a cycle; +-4.2 mV of reach), then FINE_MV; read as its
# average over AVERAGE cycles once the gears are done and the input RC's time constants have
# passed (settle_cycles).  The sources run ahead of the integrator by the RC's own time constant, so the
# filtered input follows the integrator without lag: the limit cycle is a step either side and the
# gears can halve every few cycles (with the lag, a 0.05 mV step limit-cycled +-0.1 mV and the
# servo needed 12 coarse cycles and five time constants)
GEARS = ((3, 0.8), (3, 0.4), (2, 0.2), (2, 0.1))
FINE_MV, AVERAGE = 0.05, 12
SETTLE_TAUS = 3     # the kick's own drop on the RC builds from the start: 5 % of it left after 3 tau
STEP_MAX = 3e-12    # largest time step (at 4 ps a tt deck stopped on ck's edge); a deck that stops
                    # with 'timestep too small' runs again at STEP
RATE = 1e-6         # the integrator's rate node in V/us, so that no node of the deck is far from volts
T_GEAR = T / 4      # gears change 1 ns after ck rises, between the decision and az: the advance turns a
                    # change of rate into a step of the sources, and one on ck's edge stopped the run


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def clocks():
    # az = REF_Ib, ck = REF_CK_LATE; every deck starts in the zeroing phase
    w = T / 2 - TR
    return (f"vaz az 0 PULSE({{vdd}} 0 {T_AZ_FALL} {TR} {TR} {w} {T})\n"
            f"vck ck 0 PULSE(0 {{vdd}} {T_CK_RISE} {TR} {TR} {w} {T})\n")


def mv_to_ps(mv):
    """A voltage at the detector's outputs (mV) as a phase (ps) through Kpd."""
    return mv * 1e-3 / KPD / (2 * math.pi * F_REF) * 1e12


def settle_cycles(pole, taus=5):
    """Whole reference cycles that hold `taus` of the input RC's time constants (pole in Hz)."""
    if not pole > 0:
        raise common.SimError(f"input pole {pole!r} Hz")
    return math.ceil(taus / (2 * math.pi * pole) / T)


def tau(pole):
    """The input RC's time constant (s) from its pole (Hz)."""
    if not pole > 0:
        raise common.SimError(f"input pole {pole!r} Hz")
    return 1 / (2 * math.pi * pole)


def window(settle, gears=GEARS, average=AVERAGE):
    """Start and end of the servo's averaging window (s): after the gears and `settle` cycles,
    whichever ends later."""
    t0 = T_CK_RISE + max(sum(c for c, _ in gears), settle) * T
    return t0, t0 + average * T


def gain(gears=GEARS, fine_mv=FINE_MV):
    """The integrator's rate (V/us, RATE) at a whole decision, gear by gear: a held decision
    moves the source by the gear's step a cycle."""
    if not gears or any(c < 1 or not mv > 0 for c, mv in gears) or not fine_mv > 0:
        raise common.SimError(f"servo gears {gears!r}, fine step {fine_mv!r} mV")
    ends = np.cumsum([c for c, _ in gears]) * T + T_CK_RISE + T_GEAR
    expr = f"{fine_mv * 1e-3 / T * RATE:.6e}"
    for end, (_, mv) in reversed(list(zip(ends, gears))):
        expr = f"(time < {end:.6e} ? {mv * 1e-3 / T * RATE:.6e} : {expr})"
    return f"(time < {T_CK_RISE + T_GEAR:.6e} ? 0 : {expr})"


def servo_unit(tag, vdd, cm, cell_line, servo_gain, advance):
    """One servoed comparator: its integrator vd_<tag> (down at rate rt_<tag> while up_<tag> = 1),
    two R_L sources about node `cm` into inp_<tag> and inn_<tag> that advance vd by `advance` (s, the
    input RC's time constant) times its slope, the cell's X line (wired to those, up_<tag>, ck
    and az), and kick_<tag>, the differential drop on R_L (the kick at the detector's outputs;
    it also carries the advance's own current, R_L / (R_s + R_L) times the advance, a step of about
    0.007 mV either way at the fine step at tt)."""
    return [f"Cint_{tag} vd_{tag} 0 1", f"Rint_{tag} vd_{tag} 0 1e12",
            f"Brt_{tag} rt_{tag} 0 V = {servo_gain} * tanh((v(up_{tag}) - {vdd / 2:.6g}) * 100)",
            f"Bint_{tag} vd_{tag} 0 I = v(rt_{tag}) / {RATE:g}",
            f"Bs_{tag} s_{tag} 0 V = v(vd_{tag}) - {advance / RATE:.6e} * v(rt_{tag})",
            f"Bp_{tag} sp_{tag} 0 V = v({cm}) + v(s_{tag}) / 2",
            f"Bn_{tag} sn_{tag} 0 V = v({cm}) - v(s_{tag}) / 2",
            f"Rsp_{tag} sp_{tag} inp_{tag} {{32k*rscale}}", f"Rsn_{tag} sn_{tag} inn_{tag} {{32k*rscale}}",
            cell_line,
            f"Bkick_{tag} kick_{tag} 0 V = v(inp_{tag}) - v(sp_{tag}) - v(inn_{tag}) + v(sn_{tag})"]


def servo_deck(env, cm_mv, settle, advance, step=STEP_MAX):
    """The comparator from two R_L sources about VMID + cm_mv, the differential source stepped
    by the decision each cycle; its latch starts reset."""
    t0, t1 = window(settle)
    w = f"FROM={t0:.6e} TO={t1:.6e}"
    body = ["vcm cm 0 {vdd/2 + " + f"{cm_mv * 1e-3:.6e}" + "}"]
    body += servo_unit(0, env.vdd, "cm", "X1 vdd 0 inp_0 inn_0 ck az up_0 cmp_sa", gain(), advance)
    body += [f".meas tran thr AVG v(vd_0) {w}", f".meas tran vdmax MAX v(vd_0) {w}",
             f".meas tran vdmin MIN v(vd_0) {w}", f".meas tran upmax MAX v(up_0) {w}",
             f".meas tran upmin MIN v(up_0) {w}", f".meas tran kmax MAX v(kick_0) {w}",
             f".meas tran kmin MIN v(kick_0) {w}", f".meas tran kavg AVG v(kick_0) {w}",
             f".meas tran iavg AVG i(vdd) {w}", latch_reset(["x1"], env.vdd)]
    return (common.deck_head(env, f"cmp_sa threshold at VMID {cm_mv:+g} mV")
            + ".option method=trap\n" + "vdd vdd 0 {vdd}\n" + clocks() + "\n".join(body)
            + f"\n.tran {STEP} {t1:.6e} 0 {step}\n.end\n")


def latch_reset(instances, vdd):
    """An .ic that starts each instance's SR latch reset (up = 0), not at its metastable point."""
    return ".ic " + " ".join(f"v({x}.q)=0 v({x}.qb)={vdd:.6g}" for x in instances)


def run_servo(make, folder, name, tstop=None):
    """Run the deck make(step) at STEP_MAX; when it stops with 'timestep too small' (the decision
    at ff did at 5 ps), once more at STEP.  Returns the log."""
    return common.run_at_steps(make, (STEP_MAX, STEP), folder, name, tstop=tstop)[0]


def threshold(env, settle, cm_mv=0.0, pole=None):
    """The differential source voltage (mV, inp side high) where the decisions turn, at a
    common mode of VMID + cm_mv: offset, net kick and sampled ripple together; with the kick
    at the detector's outputs (largest |excursion|, mean; mV) and the power (mW).  pole: the
    input RC's (Hz; its AC run when None), whose time constant the sources advance by."""
    if pole is None:
        pole, _ = pole_loss(env)
    name = f"threshold_cm{cm_mv:+g}".replace("+", "p").replace("-", "m")
    lg = run_servo(lambda step: servo_deck(env, cm_mv, settle, tau(pole), step), env.dir, name)
    thr, vmax, vmin, upmax, upmin, kmax, kmin, kavg, iavg = common.need(
        common.parse_meas(lg), "thr", "vdmax", "vdmin", "upmax", "upmin", "kmax", "kmin", "kavg", "iavg")
    return judge(env, cm_mv, thr, vmax, vmin, upmax, upmin, kmax, kmin, kavg, iavg)


def judge(env, cm_mv, thr, vmax, vmin, upmax, upmin, kmax, kmin, kavg, iavg):
    # a servo that holds the threshold decides both ways in its window
    if upmax < 0.9 * env.vdd or upmin > 0.1 * env.vdd:
        raise common.SimError(f"threshold at VMID {cm_mv:+g} mV: up from {upmin:.3f} to {upmax:.3f} V in the "
                              "window, the servo did not reach the threshold")
    if (vmax - vmin) * 1e3 > 20 * FINE_MV:
        raise common.SimError(f"threshold at VMID {cm_mv:+g} mV: the source swings {(vmax - vmin) * 1e3:.3f} mV "
                              "in the window, not a limit cycle about one threshold")
    log(f"threshold at VMID {cm_mv:+g} mV: {thr * 1e3:+.4f} mV ({mv_to_ps(thr * 1e3):+.3f} ps), source "
        f"{vmin * 1e3:+.3f} to {vmax * 1e3:+.3f} mV; kick at the detector's outputs {kmin * 1e3:+.4f} to "
        f"{kmax * 1e3:+.4f} mV, mean {kavg * 1e3:+.5f} mV; {-iavg * env.vdd * 1e3:.4f} mW")
    return {"mv": thr * 1e3, "kick_mv": max(abs(kmax), abs(kmin)) * 1e3, "kick_mean_mv": kavg * 1e3,
            "power_mw": -iavg * env.vdd * 1e3}


def delay(env, thr_mv):
    """ck rising to up settled (90 % rising, 10 % falling) at 10 mV beyond the threshold, slower way.
    Ideal sources on inp and inn: the operating point has the input RC settled."""
    worst = 0.0
    for sense, dv, q0 in (("rise", OVERDRIVE_MV, 0), ("fall", -OVERDRIVE_MV, 1)):
        frac = 0.9 if sense == "rise" else 0.1
        half = (thr_mv + dv) * 1e-3 / 2
        body = (f"vinp inp 0 {{vdd/2 + {half:.9e}}}\n"
                f"vinn inn 0 {{vdd/2 - {half:.9e}}}\n"
                "X1 vdd 0 inp inn ck az up cmp_sa\n"
                f".ic v(x1.q)={q0 * env.vdd} v(x1.qb)={(1 - q0) * env.vdd}\n"
                f".meas tran tck WHEN v(ck)={env.vdd / 2} RISE=1\n"
                f".meas tran tup WHEN v(up)={frac * env.vdd} {sense.upper()}=1\n")
        deck = (common.deck_head(env, f"cmp_sa delay {sense}") + ".option method=trap\n" + "vdd vdd 0 {vdd}\n"
                + clocks() + body + f".tran {STEP} {T_CK_RISE + 1.5e-9} 0 {STEP}\n.end\n")
        lg = common.run_ngspice(deck, env.dir, f"delay_{sense}")
        tck, tup = common.need(common.parse_meas(lg), "tck", "tup")
        d = (tup - tck) * 1e12
        log(f"delay {sense}: {d:.1f} ps")
        worst = max(worst, d)
    return worst


def ac_deck(env):
    """The comparator (zeroing, not clocked) on two R_L sources driven differentially, beside the
    same sources unloaded."""
    return (common.deck_head(env, "cmp_sa input pole and the detector's Kpd under its load")
            + "vdd vdd 0 {vdd}\nvaz az 0 {vdd}\nvck ck 0 0\n"
            + "vsp sp 0 dc {vdd/2} ac 0.5\nvsn sn 0 dc {vdd/2} ac 0.5 180\n"
            + "Rsp sp inp {32k*rscale}\nRsn sn inn {32k*rscale}\n"
            + "X1 vdd 0 inp inn ck az up cmp_sa\n"
            + "Rop sp op {32k*rscale}\nRon sn on {32k*rscale}\n"
            + "Ed d 0 inp inn 1\nEo o 0 op on 1\nEf f 0 x1.vf x1.vfm 1\n"
            + ".control\nset wr_singlescale\nac dec 40 1e5 1e9\nwrdata cmp_ac.dat vm(d) vm(o) vm(f)\n"
            + "rusage\n.endc\n.end\n")


def read_ac(path):
    """Rows (frequency, |loaded|, |unloaded|, |filtered|) of the AC run; SimError when short or garbled."""
    return common.read_table(path, 4, least=10)


def pole_and_loss(rows, f_loss=F_LOSS):
    """The input RC's -3 dB frequency (Hz, of the filtered difference against the source) and the
    detector's loss at f_loss (fraction of its unloaded output)."""
    f, loaded, unloaded, filtered = rows.T
    if not np.all(np.diff(f) > 0) or not f[0] < f_loss < f[-1]:
        raise common.SimError("AC rows not rising in frequency or not spanning the loss frequency")
    passed = filtered / unloaded
    if not 0.5 < passed[0] <= 1.001:
        raise common.SimError(f"the comparator's input passes {passed[0]:.3f} of the source at {f[0]:.3g} Hz")
    below = np.nonzero(passed < passed[0] / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise common.SimError("the comparator's input never falls 3 dB")
    k = below[0]
    target = passed[0] / math.sqrt(2)
    x = (math.log(passed[k - 1]) - math.log(target)) / (math.log(passed[k - 1]) - math.log(passed[k]))
    pole = f[k - 1] * (f[k] / f[k - 1]) ** x
    ratio = np.interp(math.log(f_loss), np.log(f), loaded / unloaded)
    return pole, 1 - float(ratio)


def pole_loss(env):
    common.run_ngspice(ac_deck(env), env.dir, "cmp_ac")
    pole, loss = pole_and_loss(read_ac(Path(env.dir) / "cmp_ac.dat"))
    log(f"input pole {pole / 1e6:.2f} MHz from {R_L / 1e3:g} kohm; the detector's Kpd at {F_LOSS / 1e6:g} MHz "
        f"{loss * 100:.3f} % down under the comparator's load")
    return pole, loss


def main(env, args):
    from . import ring
    if "cmp_sa" not in env.netlist_text:
        raise common.SimError("cmp_sa is not in the netlist")
    # the common-mode ends, pole, loss, delay, kick and power (the last three from the two ends'
    # runs) are judged at the corner's own temperature, the threshold at VMID at the temperatures
    # its row states
    own = ring.corner_temp(env.corner)
    thr_temps = ring.row_temps("comparator.cmp_threshold_mv")
    kind = ring.point(env)
    at_own = own is None or (own == env.temp and kind != "stated")
    at_thr = own is None or not thr_temps or (env.temp in thr_temps and kind != "corner")
    log(f"comparator: corner {env.corner}, {env.temp:g} C: "
        + ", ".join(n for n, run in (("common-mode ends, pole, loss, delay and power", at_own),
                                     ("threshold", at_thr)) if run))
    # the servo settles for five of the input RC's time constants at this corner
    pole, loss = pole_loss(env)
    settle = settle_cycles(pole, SETTLE_TAUS)
    runs = ([lambda: threshold(env, settle, 0.0, pole)] if at_thr else []) + \
        ([lambda: threshold(env, settle, CM_ENDS_MV[0], pole), lambda: threshold(env, settle, CM_ENDS_MV[1], pole)]
         if at_own else [])
    got = common.side_by_side(runs, limit=2)
    mid = got.pop(0) if at_thr else None
    if at_own:
        low, high = got
        dly = delay(env, 0.5 * (low["mv"] + high["mv"]))
    if at_thr:
        common.figure("cmp_threshold_mv", mid["mv"])
        common.figure("cmp_threshold_ps", mv_to_ps(mid["mv"]))
    if at_own:
        common.figure("cmp_threshold_cm_low_mv", low["mv"])
        common.figure("cmp_threshold_cm_high_mv", high["mv"])
        common.figure("cmp_pole_mhz", pole / 1e6)
        common.figure("cmp_kpd_loss_pct", loss * 100)
        common.figure("cmp_kick_mv", max(low["kick_mv"], high["kick_mv"]))
        common.figure("cmp_delay_ps", dly)
        common.figure("cmp_power_mw", 0.5 * (low["power_mw"] + high["power_mw"]))
    return 0
