"""Closed loop with the co-simulated logic, from a preset state with a phase step.

One transistor run to settling takes about 50 minutes a corner, so two runs stand in for it: the
settling run, with the ring, its banks, out_buf and the dividers as one phase-domain cell fitted
to the ring bench at the corner (spice/behav/phase) and every other block on transistors; and the
check run, ten reference cycles on transistors alone, started in lock from the settling run's end
with a deliberate phase offset.  locked is 1 only when the settling run passes the lock test (the
phase errors of its last WINDOW_CYCLES cycles within 25 ps, the step level held) and the check run
counts N output cycles in each DIV_I cycle and corrects its offset with the right sign.  Beside
the settling run a shorter quiet run on the same deck starts from the whole fine code at 1/256 LSB
with the longest wait, so that the sigma-delta adds nothing: the model's overshoot and settling
are compared on it (DR-49).  Every phase error is DIV_I's pulse centre against REF_I's (DR-48).
"""
import contextlib
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import common, measure

ROOT = common.ROOT
FREF = 250e6
TREF = 1 / FREF
RESET_CYCLES = 2        # rst_n released mid-cycle after these
BIAS_CYCLES = 8         # the logic's bias settle: the five register writes land in it
RUN_CYCLES = 70         # after the release; at ss the pull-in alone takes about 25
SETTLE_CYCLES = 150     # the settling run: the step level reached 8 at cycle 63 at tt, 93 at ss (N = 28),
                        # and the lock test judges the last 32 cycles at one level; with the comparator
                        # behind the detector's RC (8.75 MHz at ss) ss, N = 28 reached 8 at cycle 105
                        # and 130 cycles left level 7 in the window (design notes item 89)
CHECK_CYCLES = 10       # the check run's reference cycles, from the first with a DIV_I edge
# The settling run's step ceiling.  ngspice's charge tolerance chgtol, 1e-14 C, is a hundred times
# a fin's gate charge, so the devices' charges never cut the step: it followed the ceiling alone,
# stepped across ref_buf's regenerating edges above 3 ps (2 ps at ff) and stopped with 'timestep
# too small'.  At chgtol 1e-17 the truncation error cuts the step below 1 ps at the edges and the
# ceiling holds only between them; 1e-16 stopped at 0.14 ns at ff, and the refpath deck needed the
# trtol of 1 that XSPICE sets here.  At 20 ps a rejected step went back behind the logic's time.
SETTLE_TMAX = 10e-12
# XSPICE puts breakpoints closer than 10 delmin (1e-10 of the step ceiling, 2e-22 s at 2 ps) apart as two:
# past 476.8 ns, where a double's spacing grows to 1.06e-22 s, that is about two spacings, and
# runs stopped with 'timestep too small' (timestep 2.5e-24) at 480.194 ns on the DIV_Q phase
# source.  minbreak 0.1 fs, the value ngspice takes without XSPICE, lets runs of 130 cycles end.
SETTLE_OPTIONS = "method=trap minbreak=1e-16 chgtol=1e-17"
# breakpoints every 2 ps through the supply ramp and the first ns: at a 10 ps ceiling the uic start
# stopped at 0.19 ns at ss (0.18 ns at chgtol 1e-18)
START_BREAK_PS = 2
START_BREAKS = 500
OFFSET_PS = 60          # the check run starts this far late of the settled phase
# the check run's bias settle, as short as the override's five writes allow: with the wrapper's
# EARLY writes the override enable lands on the first edge after the reset, the codes and level
# by the fourth, the wait on the fifth, where the sequencer loads the codes and releases (the
# wait is first read on the sixth); the settling run's writes (second to sixth edges) need 7
CHECK_BIAS_CYCLES = 4
# the check run's reference starts at 180 deg, falling: REF_I came within 0.3 ps of its settled
# edge by the fifth edge (ss, N = 28), where the deck at 0 deg took fourteen, and within 0.6 ps
# by the second at ff, N = 28 and 0.4 ps by the third at tt, N = 32; its reset ends a quarter
# cycle before the first rising crossing, 2 ns in
CHECK_PHASE_DEG = 180.0
# The logic's delayed events (the wrapper's release, #RELEASE_PS) fall on whole picoseconds,
# while the analog time drifts off them as it sums its steps (-5.7e-21 s at 29.8 ns).  At ff both
# check runs stopped with 'timestep too small' at the release, 29.817 and 29.926 ns: the release
# landed 5.7e-21 s after an accepted point, and no step that short converged at the output
# bridge.  minbreak 0.1 fs, as in the settling run, takes such a breakpoint as the point itself.
CHECK_OPTIONS = "method=trap minbreak=1e-16"
FIT_CODES = (-2, -1, 1, 2)                  # fine codes about the preset, the ring bench at the corner
FIT_DV = (-0.08, -0.04, 0.04, 0.08, 0.16)   # VCTRL about vdd/2: the pull-in reached +125 mV at ss
PHASE_CELLS = ["ring_core", "capbank_coarse", "capbank_fine", "out_buf", "div2_tspc", "div78_tspc",
               "div2_iq"]
PHASE_DIR = ROOT / "spice" / "behav" / "phase"
WINDOW_CYCLES = 32
LEVEL = 4               # 1/16 LSB
WAIT = 2                # reference cycles waited before each decision at this level
# The quiet run (DR-49): the model comparison on a step with the sigma-delta quiet.  The override
# loads the whole fine code (fraction 0, so the modulator adds nothing); at level 8 each decision
# moves 1/256 LSB into the fraction, and with the register's longest wait one comes every 16
# cycles, so the averaged phase is the proportional loop's own response.  It holds only for a
# while: a first decision down from a zero accumulator (sigma is 0 from the reset) drops the code
# one LSB for a cycle at once, and after a first decision up, two down let the accumulator run
# out about 48 cycles in (tt, N = 32: cycle 49 of a 48-cycle run read 155 for 156).  A run whose
# fine code moves is refused.  40 cycles: the loop settled within 10 % of its 186 ps step in 10
# cycles of the 8-cycle average and within 0.2 ps by cycle 17, so the last 16 are its final value.
QUIET_LEVEL = 8
QUIET_WAIT = 15
QUIET_CYCLES = 40
QUIET_FINAL = 16
SWEEP_T = 5e-9          # vco sweep: 15 cycles down to 3 GHz (the slowest band at ss), cycles 4 to 14 measured
TSTEP = 2.0e-12         # 62 steps of an 8 GHz cycle; at 2.5 ps the ff decks stopped with 'timestep too small'

# Where DIV_I starts against the reference: div2_iq has no enable and keeps what the supply ramp
# left, and with DIV_Q high at the release DIV_I rises half a reference cycle later; the wrapper
# reads DIV_Q at the release and moves it by half a cycle then.  START_PS is where DIV_I starts
# after a release with no shift and DIV_Q low (runs at tt and ss: -134 and -111 ps at N = 32,
# -27 and +1 ps at N = 28); the cells' delays move it, so the step is STEP_PS within about 100 ps
# (200.7 and 217.7 ps, then 282.5 ps at ss, N = 28 with the slew-limited ref_buf), and the model
# is given the step measured.
STEP_PS = 200
START_PS = {32: -120, 28: -15}
# the check run aims nearer: starts read from the whole transistor runs of commit a5f406d (STEP_PS 200
# gave 96.6 / 374.1 / 100.1 ps at N = 32, 93.6 / 271.7 / 103.3 ps at N = 28, tt / ss / ff)
START_CHECK_PS = {("tt", 32): -223, ("ss", 32): 54, ("ff", 32): -220,
                  ("tt", 28): -121, ("ss", 28): 57, ("ff", 28): -112}
# the phase cell's DIV_I rises an eighth of a reference cycle after the release, which comes
# about 30 ps (the bridges) after a REF_I edge
START_PHASE_PS = 530

RECORD = ["v(refck)", "v(divi)", "v(divq)", "v(clk_out)", "v(xpll.vctrl)", "v(xpll.vref_lf)", "v(up)",
          "v(ring_en)", "i(vdd)"] + [f"v(f{k})" for k in range(8)] + [f"v(level{k})" for k in range(4)] \
    + ["v(lock)", "v(lol)"]


def log(*a):
    print(*a, file=sys.stderr)
    sys.stderr.flush()


SWAP = set()   # development: with --behav, the cells taken as transistors


def cell_lines(env, behav):
    if behav:
        return "\n".join(f".include {ROOT/'spice'/('' if c in SWAP else 'behav')/(c + '.sp')}"
                         for c in common.LEAF_CELLS)
    return f".include {env.netlist}"


def vco_file():
    return Path(os.environ.get("QLK_VCO", ROOT / "spice" / "vco.sp"))


def parents():
    return f".include {vco_file()}\n.include {ROOT/'spice'/'pll_analog.sp'}"


def ring_on_transistors(behav):
    return not behav or "ring_core" in SWAP


def behav_vbn():
    """vbn of the behavioural bias_cgm (its ideal source), read from the stand-in."""
    text = (ROOT / "spice" / "behav" / "bias_cgm.sp").read_text()
    m = re.search(r"^Vbn0\s+\S+\s+\S+\s+([0-9.]+)\s*$", text, re.M)
    if not m:
        raise common.SimError("spice/behav/bias_cgm.sp: no Vbn0 level")
    return float(m.group(1))


def footer_preset(env, behav):
    """vbn for the vco sweep's source: the level that the deck's bias gives."""
    if behav and "bias_cgm" not in SWAP:
        return behav_vbn()
    from . import ring
    return ring.vbn_dc(env)


def bias_levels(env):
    """vbn, vbp, vbias and VMID of bias_cgm, VREF_LF (the loop filter's zero-current voltage),
    ref_buf's self-biased input stage (g1, x1) and cmp_sa's input RC, common mode and half
    supply with its inputs on VMID (the detector's outputs at rest) at the corner (V), from
    their operating point at full supply (the filter with no current in)."""
    d = ["* loop bench: bias_cgm's levels, VREF_LF and ref_buf's input stage", f".include {env.header}",
         f".include {env.netlist}", "Vdd vdd 0 {vdd}", "xb vdd 0 vdd vbn vbp vbias vmid bias_cgm",
         "xlf vdd 0 lfin 0 vref_lf vctrl loop_filter", "xrb vdd 0 0 rbo rbob ref_buf",
         "xc vdd 0 vmid vmid 0 vdd up cmp_sa",   # zeroing, not clocked: its DC point converges
         # qspd held in one switching state (both paths on outn), as balanced inputs leave it: its
         # common-mode loop's tail gate vtn sits on 10 pF fed by about 0.5 uA
         "xq vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vbp vbn vmid qo qob qspd",
         ".nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35", ".tran 1p 10p"]
    names = ("vbn", "vbp", "vbias", "vmid", "vref_lf", "vctrl", "xrb.g1", "xrb.x1", "xc.vf", "xc.vfm", "xc.vcm",
             "xc.vh", "xq.vtn")
    d += [f".meas tran {n.replace('.', '_')}0 find v({n}) at=5p" for n in names] + [".end"]
    m = common.parse_meas(common.run_ngspice("\n".join(d) + "\n", env.dir, "loop_bias"))
    vbn, vbp, vbias, vmid, vref, vctrl, g1, x1, vf, vfm, vcm, vh, vtn = common.need(
        m, *(f"{n.replace('.', '_')}0" for n in names))
    if vbn < 0.2:
        raise common.SimError(f"loop_bias: bias_cgm's vbn is {vbn:.4f} V: the bias is not running")
    if abs(vref - vctrl) > 2e-3:
        raise common.SimError(f"loop_bias: VREF_LF {vref:.4f} V is not the filter's rest {vctrl:.4f} V")
    return {"vbn": vbn, "vbp": vbp, "vbias": vbias, "vmid": vmid, "vref_lf": vref, "ref_g1": g1, "ref_x1": x1,
            "cmp_vf": vf, "cmp_vfm": vfm, "cmp_vcm": vcm, "cmp_vh": vh, "qspd_vtn": vtn}


def presets(env, behav, ring_cell=None):
    """.ic entries of the loop deck: ring_core's bias nodes (its footer's filter and V-to-I loops,
    as the ring bench sets them) and, on transistors, the bias lines, VREF_LF (28 kohm and 2 pF:
    56 ns), VCTRL parked on it, and the three ref_buf input stages at their trip point.  Without
    the bias lines the ring's tails start from a moving vbn; from 0 V ref_buf's self-bias
    (Rf Cf = 10 ns) moves REF_I's edges for about 18 reference cycles, with the preset for 8;
    the comparator's input capacitors are preset as well (see below)."""
    out = []
    if not behav or "bias_cgm" in SWAP:
        b = bias_levels(env)
        # vbp's decoupling is to vdd, which the deck ramps from zero: preset across it
        out += [f"v(xpll.vbn)={b['vbn']:.6f}", f"v(xpll.vbp)={b['vbp'] - env.vdd:.6f}",
                f"v(xpll.vbias)={b['vbias']:.6f}", f"v(xpll.vref_lf)={b['vref_lf']:.6f}",
                f"v(xpll.vctrl)={b['vref_lf']:.6f}"]
        out += [f"v(xpll.{x}.{n})={b['ref_' + n]:.6f}" for x in ("xbi", "xbq", "xbl") for n in ("g1", "x1")]
        # cmp_sa's input RC (12.5 ns), its common-mode node (250 ns) and half supply (56 ns) would
        # still be charging from 0 V through the release: they start at the detector's rest
        cmp_nodes = ("vf", "vfm", "vcm", "vh") if not behav or "cmp_sa" in SWAP else ("vf", "vfm")
        out += [f"v(xpll.xcmp.{n})={b['cmp_' + n]:.6f}" for n in cmp_nodes]
        # qspd's common-mode loop: from 0 V its tail gate takes microseconds (10 pF from about
        # 0.5 uA), with the NMOS path off and the outputs pulled high all the while (design notes)
        if not behav or "qspd" in SWAP:
            out.append(f"v(xpll.xpd.vtn)={b['qspd_vtn']:.6f}")
    if ring_on_transistors(behav) if ring_cell is None else ring_cell:
        from . import ring
        out += ring.presets(env, "xpll.xvco.xring", vdd_at_start=0.0)
    return out


def vco_sweep(env, behav, codes, folder, fine=128, tag="sweep"):
    """Free-running frequency of the loaded vco (with div2_tspc on div_ck) at each (coarse, fine).

    vbn is a source at the level of the loop deck's bias when the ring is on transistors."""
    vbn = footer_preset(env, behav) if ring_on_transistors(behav) else 0.3
    d = [f"* vco sweep {tag}", f".include {env.header}", cell_lines(env, behav),
         f".include {vco_file()}", "vdd vdd 0 pwl(0 0 100p {vdd})", f"vbn vbn 0 {vbn:.6f}",
         "vmid vctrl 0 {vdd/2}"]
    ic = []
    for i, (c, f) in enumerate(codes):
        if ring_on_transistors(behav):
            from . import ring
            ic += ring.presets(env, f"xv{i}.xring", vdd_at_start=0.0)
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
    if ic:
        d.append(".ic " + " ".join(ic))
    d += [".option method=trap", f".tran {TSTEP} {SWEEP_T} 0 {TSTEP} uic", ".control", "run", common.END_MARK]
    for i in range(len(codes)):
        d += [f"meas tran a{i} when v(co{i})={{vdd/2}} rise=4", f"meas tran b{i} when v(co{i})={{vdd/2}} rise=14",
              f"let fr{i}=10/(b{i}-a{i})", f"print fr{i}"]
    d += [".endc", ".end"]
    logtxt = common.run_ngspice("\n".join(d) + "\n", folder, tag, tstop=SWEEP_T)
    m = common.parse_meas(logtxt)
    return [common.need(m, f"fr{i}")[0] for i in range(len(codes))]


def find_codes(env, behav, ftarget, folder, with_f=False):
    """The ring bench's codes for ftarget (and with_f, the ring's frequency there); with --behav,
    a band search on the stand-ins."""
    if not behav:
        r = band_search(env, ftarget)
        return (int(r["coarse"]), int(r["fine"])) + ((float(r["f"]),) if with_f else ())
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


# a first guess at the band for the target: band 0 at fine 128 (ring bench: 11.43 GHz at tt, 7.97 at
# ss; ff about 1.47 times tt) and about 6.75 % a band; the runs below correct a wrong guess
BAND0_HZ = {"tt": 11.43e9, "ss": 7.97e9, "ff": 16.8e9}
BAND_RATIO = 1.0675


def band_guess(process, ftarget):
    """The band the guess puts the target on: the slowest whose fine-128 guess reaches it."""
    f0 = BAND0_HZ.get(process, BAND0_HZ["tt"])
    return min(15, max(0, int(math.floor(math.log(f0 / ftarget) / math.log(BAND_RATIO)))))


def next_bands(f128, ftarget):
    """Bands still to measure at fine 128, from {band: Hz} measured, before the ring bench's search
    (ring.search) can run on them alone: the slowest band that reaches the target, the band
    after it (short of the target) and the band before it (where a re-centring moves first).
    Empty when those are measured; None when the measured bands do not slow with the band."""
    bands = sorted(f128)
    if any(f128[b] >= f128[a] for a, b in zip(bands, bands[1:]) if b == a + 1):
        return None
    reach = [b for b in bands if f128[b] >= ftarget]
    if not reach:
        return [bands[0] - 1] if bands[0] > 0 else []
    c = max(reach)
    return [b for b in (c + 1, c - 1) if 0 <= b <= 15 and b not in f128]


def band_search(env, ftarget):
    """The ring bench's search (ring.search: band, fine code, re-centring) with the fine-128
    frequency measured only on the bands about the target: the full table's other bands lie
    beyond the band after the target's on a ring that slows with the band, so they do not move
    the choice, and they stand as NaN, which no comparison passes: a re-centring onto one of
    them finds no bracket and raises, and the search then runs on the full table
    (ring.find_codes's, sixteen runs).  Returns ring.search's result with f at the codes."""
    from . import ring
    f128 = {}
    want = [b for b in range(band_guess(env.process, ftarget) - 1, band_guess(env.process, ftarget) + 2)
            if 0 <= b <= 15]
    tag = f"find{ftarget / 1e9:.1f}"
    r = None
    for _ in range(16):
        runs = common.side_by_side([lambda b=b: ring.simulate(env, [(b, 128, 0.0)], f"{tag}_band{b}")[0]["f"]
                                    for b in want])
        f128.update(zip(want, runs))
        want = next_bands(f128, ftarget)
        if not want:
            break
    if want is None:
        log(f"loop: bands at fine 128 do not slow with the band ({f128}): the full table")
    elif not want:
        table = {b: f128.get(b, math.nan) for b in range(16)}
        try:
            r = ring.search(env, ftarget, table, tag=tag)
        except common.SimError as e:
            log(f"loop: the search left the bands measured ({e}): the full table")
    if r is None:
        r = ring.search(env, ftarget, ring.band_table(env), tag=tag + "_all")
    f = r["known"].get(r["fine"])
    if f is None:
        f = ring.simulate(env, [(r["coarse"], r["fine"], 0.0)], f"{tag}_check")[0]["f"]
    log(f"loop: bands at fine 128 {', '.join(f'{b}:{f128[b] / 1e9:.4f}' for b in sorted(f128))} GHz; "
        f"coarse {r['coarse']}, fine {r['fine']} (pos {r['fine_pos']:.3f})")
    return dict(r, f=f)


def release_ps(ndiv, step=STEP_PS, start=None):
    """The wrapper's RELEASE_PS (0 to T) that starts DIV_I `step` ps late; start: where DIV_I
    starts after an unshifted release (ps), else START_PS's."""
    if start is None:
        if ndiv not in START_PS:
            raise ValueError(f"no start position for N = {ndiv}")
        start = START_PS[ndiv]
    return int(round((step - start) % (TREF * 1e12)))


def timing(cycles=RUN_CYCLES):
    """Reset release and stop time: the release comes BIAS_CYCLES and a few edges after reset."""
    t_rst = (RESET_CYCLES + 0.5) * TREF
    return t_rst, t_rst + (BIAS_CYCLES + 2 + cycles) * TREF


def check_timing(phase_deg=CHECK_PHASE_DEG, cycles=CHECK_CYCLES):
    """Reset release and stop time of the check run, whose reference starts at phase_deg.  The
    reset ends a quarter cycle before the first rising zero crossing of the reference at least
    half a cycle in (REF_I's edges lie within an eighth of a cycle of those crossings); the
    sequencer releases on edge CHECK_BIAS_CYCLES + 1 after it, and the record ends
    CHECK_BIAS_CYCLES + cycles + 3.5 cycles after that crossing, 13.4 or more after the
    release's edge: the first judged cycle, ten more and half a cycle for the last count need
    at most 12.5."""
    z = ((-phase_deg / 360.0) % 1.0) * TREF
    if z < TREF / 2:
        z += TREF
    return z - TREF / 4, z + (CHECK_BIAS_CYCLES + cycles + 3.5) * TREF


def deck(env, behav, ndiv, logic_lines, tstop, record="loop.dat", phase_deg=0.0, options="method=trap"):
    T = " ".join(f"t{k}" for k in range(15))
    F = " ".join(f"f{k}" for k in range(8))
    d = [f"* meiri-quadlock closed loop, N = {ndiv}, {'behavioural' if behav else 'transistors'}",
         f".include {env.header}", cell_lines(env, behav), parents(),
         # no operating point: with the reference at its zero crossing every ref_buf sits at its
         # trip point and the clocked comparator's DC solution does not converge; the deck
         # starts from zero with the supply ramped in 100 ps (uic)
         "Vdd vdd 0 pwl(0 0 100p {vdd})",
         # 250 MHz sine, 0 dBm available from 50 ohm: 0.632 V peak open-circuit behind 50 ohm
         f"Vrf rfs 0 sin(0 0.6325 250meg 0 0 {phase_deg:.6g})", "Rrf rfs ref 50",
         f"xpll vdd 0 ref {T} {F} ring_en div_en ota_en park gsel clk_out refck clk_late up divi divq pll_analog",
         "Csamp clk_out 0 20f               $ the ADC's sampler, the clock's load"]
    d += logic_lines
    ic = presets(env, behav)
    if ic:
        d.append(".ic " + " ".join(ic))
    d += [".save " + " ".join(RECORD),
          f".option {options}", f".tran {TSTEP} {tstop:.4e} 0 {TSTEP} uic", ".control", "set wr_singlescale",
          "set wr_vecnames", "run", common.END_MARK,
          f"wrdata {record} " + " ".join(RECORD),
          "rusage trantime traniter tranpoints",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def ring_fit(env, coarse, fine, f_preset):
    """The phase cell's parameters at env's corner: the loaded ring's frequency (ring bench,
    model.ring_f) at the fine codes about the preset, and its ratio over VCTRL at the preset code.
    Returns the .param values and Kvco (Hz/V) at the preset.  The nine runs go side by side; a
    code the search measured is run again, since the search's run may take another step (at tt,
    8 GHz, 2.275 against 2.5 ps: 0.014 to 0.018 % apart at codes 155, 157 and 158)."""
    from . import model
    codes = [fine + k for k in FIT_CODES if 0 <= fine + k <= 255]
    runs = common.side_by_side([lambda c=c: model.ring_f(env, coarse, c) for c in codes]
                               + [lambda dv=dv: model.ring_f(env, coarse, fine, dv) for dv in FIT_DV])
    ratio = {0.0: 1.0}
    ratio.update({dv: f / f_preset for dv, f in zip(FIT_DV, runs[len(codes):])})
    return fit_params(env.vdd, {**dict(zip(codes, runs[:len(codes)])), fine: f_preset}, ratio, f_preset)


def fit_params(vdd, codes, ratio, f_preset):
    """.param values of spice/behav/phase/vco.sp from {fine code: Hz} and {VCTRL - vdd/2: ratio};
    the ring bench's VCTRL is vdd/2 (VREF_LF's divider).  A ring that does not slow with the code
    or speed up with VCTRL raises."""
    cs, dvs = sorted(codes), sorted(ratio)
    if len(cs) != 5 or len(dvs) != 6:
        raise common.SimError(f"loop: the phase cell takes 5 codes and 6 VCTRL points, not {len(cs)} and {len(dvs)}")
    fs, gs = [codes[c] for c in cs], [ratio[v] for v in dvs]
    if any(b >= a for a, b in zip(fs, fs[1:])):
        raise common.SimError(f"loop: the ring does not slow with the fine code: {codes}")
    if any(b <= a for a, b in zip(gs, gs[1:])):
        raise common.SimError(f"loop: the ring does not speed up with VCTRL: {ratio}")
    out = {}
    for i, c in enumerate(cs):
        out[f"ring_c{i + 1}"], out[f"ring_f{i + 1}"] = c, fs[i] / 1e9
    for i, v in enumerate(dvs):
        out[f"ring_v{i + 1}"], out[f"ring_g{i + 1}"] = vdd / 2 + v, gs[i]
    i0 = dvs.index(0.0)
    kvco = (gs[i0 + 1] - gs[i0 - 1]) / (dvs[i0 + 1] - dvs[i0 - 1]) * f_preset
    return out, kvco


def cells_without(text, cells):
    """The netlist text less the .subckt blocks of `cells`; a cell missing from it raises."""
    out, skip, seen = [], False, set()
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() in cells:
            skip = True
            seen.add(w[1].lower())
        if not skip:
            out.append(line)
        if skip and w and w[0].lower() == ".ends":
            skip = False
    if skip or seen != set(cells):
        raise common.SimError(f"loop: cells {sorted(set(cells) - seen)} not found whole in the netlist")
    return "\n".join(out) + "\n"


SETTLE_RECORD = [r for r in RECORD if r not in ("v(clk_out)", "i(vdd)")] + ["v(xpll.div_ck)"] \
    + [f"v(t{k})" for k in range(15)] + ["v(xpll.pdp)", "v(xpll.pdn)"]


def settle_deck(env, ndiv, logic, tstop, fit, folder):
    """The settling run: the phase cells in place of the ring, its banks, out_buf and the
    dividers, the other blocks from the corner's netlist."""
    (Path(folder) / "cells_settle.spice").write_text(cells_without(env.netlist_text, PHASE_CELLS))
    T = " ".join(f"t{k}" for k in range(15))
    F = " ".join(f"f{k}" for k in range(8))
    d = [f"* meiri-quadlock closed loop, N = {ndiv}, settling run (phase-domain ring and dividers)",
         f".include {env.header}", f".include {Path(folder) / 'cells_settle.spice'}"]
    d += [f".include {PHASE_DIR / (c + '.sp')}" for c in ("vco", "div2_tspc", "div78_tspc", "div2_iq")]
    d += [f".include {ROOT / 'spice' / 'pll_analog.sp'}",
          ".param " + " ".join(f"{k}={v:.9g}" for k, v in fit.items()) + f" ring_fnom={ndiv * FREF / 1e9:.9g}",
          "Vdd vdd 0 pwl(0 0 100p {vdd})",
          "Vrf rfs 0 sin(0 0.6325 250meg 0 0 0)", "Rrf rfs ref 50",
          f"xpll vdd 0 ref {T} {F} ring_en div_en ota_en park gsel clk_out refck clk_late up divi divq pll_analog",
          "Csamp clk_out 0 20f               $ the ADC's sampler, the clock's load"]
    corners = [f"{START_BREAK_PS * k}p 0" for k in range(START_BREAKS + 1)]
    d += [("Vbreak breaks 0 pwl(" if k == 0 else "+ ") + " ".join(corners[k:k + 20])
          for k in range(0, len(corners), 20)]
    d[-1] += ")"
    d += logic
    d.append(".ic " + " ".join(presets(env, False, ring_cell=False)))
    d += [".save " + " ".join(SETTLE_RECORD),
          f".option {SETTLE_OPTIONS}", f".tran {TSTEP} {tstop:.4e} 0 {SETTLE_TMAX} uic", ".control",
          # 12 digits: steps of under a fs before a breakpoint printed as one time at 9
          "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run", common.END_MARK,
          "wrdata loop.dat " + " ".join(SETTLE_RECORD),
          "rusage trantime traniter tranpoints", ".endc", ".end"]
    return "\n".join(d) + "\n"


def logic_lines(folder, vdd, t_rst, **params):
    """The logic, co-simulated: the wrapper with quadlock_ctrl, compiled with the preset."""
    from . import cosim
    vvp = cosim.build(folder, **params)
    # rst_n falls at 40 ps: the registers clocked by DIV_I reset only on that edge, else they
    # stay unknown where the dividers do not toggle during reset (the phase cells): the lock
    # flag went unknown at its first rise and ota_en 23 cycles later, which stopped the run
    L = ["* the logic's reset; its clock is REF_I and its comparator input the comparator's up",
         f"Vrst rst_n 0 pwl(0 {{vdd}} 20p {{vdd}} 40p 0 {t_rst:.4e} 0 {t_rst + 20e-12:.4e} {{vdd}})",
         "Vclk clk refck 0", "Vcup cmp_up up 0", "Vdi div_i divi 0", "Vdq div_q divq 0"]
    return L + cosim.instance_lines(vvp, vdd)


def read_record(path):
    """The waveform file: name -> column."""
    path = Path(path)
    if not path.exists():
        raise common.SimError(f"no waveform {path}")
    with open(path) as fh:
        names = fh.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as e:
        raise common.SimError(f"garbled waveform {path}: {e}")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise common.SimError(f"garbled waveform {path}: {data.shape} for {len(names)} names")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def divider_edges(t, v, vdd, release):
    """DIV_I's rising edges, less the start-up edges: of the first two after the release, one
    that comes less than 0.95 of a period before the next is a toggle of the divider's held state."""
    d = measure.crossings(t, v, vdd / 2)
    after = np.nonzero(d > release)[0]
    drop = [i for i in after[:2] if i + 1 < len(d) and d[i + 1] - d[i] < 0.95 * TREF]
    return np.delete(d, drop)


def cycles(rec, vdd):
    """Per reference cycle after the release: REF_I's rising edge, the phase error, the rising
    edges' error, fine code, level, VCTRL - VREF_LF.

    The phase error is DIV_I's pulse centre less REF_I's, both at the detector (v(refck) is REF_I
    at qspd's input), each the mean of its rise and the fall that follows: the phase that the
    detector's XORs weigh, whose ideal balance is 0 (DR-48).  rise_error is DIV_I's rising edge
    less REF_I's, which counts a trip offset's rise in full though the balance does not move; the
    check run counts its output cycles between DIV_I's rising edges.  The fine code and level are
    read mid-cycle; VCTRL - VMID just before the next REF_I edge.  Cycles whose REF_I edge has no
    DIV_I edge within half a period are kept with a NaN error; a last cycle whose fall the record
    ends before is left out.
    """
    t = rec["time"]
    release = measure.crossings(t, rec["v(ring_en)"], vdd / 2)
    if len(release) == 0:
        raise ValueError("the ring was never released")
    ref = measure.crossings(t, rec["v(refck)"], vdd / 2)
    ref = ref[(ref > release[0]) & (ref < t[-1] - TREF / 2)]
    ref_c = measure.centres(ref, measure.crossings(t, rec["v(refck)"], vdd / 2, rising=False), TREF, t[-1])
    div = divider_edges(t, rec["v(divi)"], vdd, release[0])
    rt, e = measure.phase_errors(ref, div, TREF)
    at = np.searchsorted(ref, rt)
    rise = np.full(len(ref), np.nan)
    rise[at] = e
    div_c = np.full(len(ref), np.nan)
    div_c[at] = measure.centres(rt + e, measure.crossings(t, rec["v(divi)"], vdd / 2, rising=False), TREF, t[-1])
    cut = np.isnan(ref_c) | (np.isfinite(rise) & np.isnan(div_c))
    if np.any(cut):
        n = int(np.nonzero(cut)[0][0])
        if n < len(ref) - 1:
            raise ValueError("a pulse's fall is missing before the record's end")
        ref, ref_c, rise, div_c = ref[:n], ref_c[:n], rise[:n], div_c[:n]
    err = div_c - ref_c
    mid = ref + TREF / 2
    fine = measure.code(t, [rec[f"v(f{k})"] for k in range(8)], mid, vdd)
    level = measure.code(t, [rec[f"v(level{k})"] for k in range(4)], mid, vdd)
    before = np.minimum(ref + TREF - 0.2e-9, t[-1])
    dv = measure.sample(t, rec["v(xpll.vctrl)"] - rec["v(xpll.vref_lf)"], before)
    return {"release": float(release[0]), "ref": ref, "error": err, "rise_error": rise, "fine": fine,
            "level": level, "dv": dv}


def analyse(rec, vdd, ndiv, window=WINDOW_CYCLES, phase=False):
    """Lock test and, when locked, the window's figures.  Returns a dict (locked first).

    phase: the output's rising edges are where the ring's recorded phase v(xpll.div_ck) (the
    settling run's, in cycles) passes whole cycles, not clk_out's crossings, and the record has
    no supply current (no power)."""
    c = cycles(rec, vdd)
    ref, err = c["ref"], c["error"]
    valid = np.nonzero(np.isfinite(err))[0]
    if len(valid) == 0:
        raise ValueError("no cycle with a divider edge")
    first = valid[0]
    res = {"cycles": c, "release": c["release"], "n_cycles": len(ref), "first": int(first),
           "step_ps": float(err[first]) * 1e12}
    if len(ref) - first < window + 8:
        raise ValueError(f"only {len(ref) - first} cycles after the dividers started")
    w_err, w_lv = err[-window:], c["level"][-window:]
    if np.any(~np.isfinite(w_err)):
        res.update(locked=False, spread_ps=float("inf"), reason="a cycle slipped in the window")
        return res
    locked, spread = measure.lock_test(w_err, w_lv, window)
    res.update(locked=locked, spread_ps=spread * 1e12, window_fine=c["fine"][-window:],
               window_level=w_lv)
    ph = err[first:]
    if np.all(np.isfinite(ph)):
        res["response"] = measure.step_response(ph, n_avg=8, window=window)
    if not locked:
        return res
    t = rec["time"]
    t0, t1 = ref[-window - 1], ref[-1]
    if phase:
        tc = phase_edges(t, rec["v(xpll.div_ck)"], t0, t1)
    else:
        tc = measure.crossings(t, rec["v(clk_out)"], vdd / 2)
    tc = tc[(tc >= t0) & (tc < t1)]
    if abs(len(tc) - ndiv * window) > 1:
        raise ValueError(f"{len(tc)} output cycles in a {window}-cycle window at N = {ndiv}")
    res["spurs"] = measure.sidebands(tc, (1, 2, 4), FREF)
    res["phase_error_ps"] = float(np.mean(w_err)) * 1e12
    res["phase_error_rise_ps"] = float(np.mean(c["rise_error"][-window:])) * 1e12
    if not phase:
        res["power_w"] = -vdd * measure.mean_over(t, rec["i(vdd)"], t0, t1)
    res["fine_mean"] = float(np.mean(c["fine"][-window:]))
    res["dv_mean"] = float(np.mean(c["dv"][-window:]))
    return res


def phase_edges(t, phase, t0, t1):
    """Rising edges of a ring from its phase record (cycles): the times where the phase passes a
    whole number of cycles between t0 and t1 (linear between the points)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(phase, dtype=float)
    if t.ndim != 1 or x.shape != t.shape or len(t) < 3 or not np.all(np.isfinite(x)) \
            or not np.all(np.isfinite(t)):
        raise ValueError("garbled phase record")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError("edge interval outside the phase record")
    j0 = max(int(np.searchsorted(t, t0, "right")) - 1, 0)
    j1 = min(int(np.searchsorted(t, t1, "left")) + 1, len(t))
    ts, xs = t[j0:j1], x[j0:j1]
    if np.any(np.diff(xs) < 0) or xs[-1] - xs[0] < 1:
        raise ValueError("the phase does not rise over the interval: the ring stopped or ran back")
    keep = np.r_[True, np.diff(xs) > 0]      # points closer than the record's digits
    ts, xs = ts[keep], xs[keep]
    k = np.arange(math.ceil(xs[0]), math.floor(xs[-1]) + 1)
    e = np.interp(k, xs, ts)
    return e[(e >= t0) & (e < t1)]


def cycle_counts(ref_edges, clock_edges):
    """Output cycles in each reference cycle: the clock edges from the one nearest a reference
    edge to the one nearest the next, that nearest edge followed through the run: where the
    clock's offset from the reference edge jumps by more than half an output period from one
    cycle to the next, the nearest edge has changed sides and the edge as many periods back or on
    is taken.  A phase that moves by less than half an output period a reference cycle is counted
    right however far it moves in all (fixed boundaries miscounted a 66 ps correction; the nearest
    edge alone counted 29 where the offset crossed half a period at ss, N = 28, and a one-edge
    step counted 33 where a 191 ps correction moved it by two periods)."""
    r = np.asarray(ref_edges, dtype=float)
    c = np.asarray(clock_edges, dtype=float)
    if len(r) < 2 or len(c) < 4 or not np.all(np.isfinite(r)) or not np.all(np.isfinite(c)):
        raise ValueError("too few or garbled edges to count")
    if np.any(np.diff(r) <= 0) or np.any(np.diff(c) <= 0):
        raise ValueError("edges out of order")
    if c[0] > r[0] or c[-1] < r[-1]:
        raise ValueError("the clock's edges do not span the reference cycles")
    j = np.clip(np.searchsorted(c, r), 1, len(c) - 1)
    j = np.where(np.abs(c[j - 1] - r) <= np.abs(c[j] - r), j - 1, j)
    for k in range(1, len(j)):
        period = c[j[k]] - c[j[k] - 1] if j[k] > 0 else c[1] - c[0]
        jump = (c[j[k]] - r[k]) - (c[j[k - 1]] - r[k - 1])
        j[k] = min(max(j[k] - int(round(jump / period)), 0), len(c) - 1)
    return np.diff(j)


def correction(errors, dv, settled_ps, settled_dv, kvco_sign, min_offset_ps=15.0):
    """The check run's correction: its first phase error's offset from the settled phase must
    shrink to half or less by the last three cycles, and VCTRL - VREF_LF (less its settled value)
    must move in its first three cycles the way that takes the offset out: up (a faster ring for
    a positive Kvco) when the divider is late.  errors (s) and dv (V) per cycle from the first
    with a divider edge.  Returns a dict with ok and the figures; a record too short raises."""
    e = np.asarray(errors, dtype=float)
    v = np.asarray(dv, dtype=float)
    if len(e) < 6 or len(v) != len(e) or not np.all(np.isfinite(e)) or not np.all(np.isfinite(v)):
        raise ValueError("too few or garbled cycles for the correction")
    if kvco_sign not in (-1, 1):
        raise ValueError("Kvco's sign must be +1 or -1")
    offset = e[0] * 1e12 - settled_ps
    final = float(np.mean(e[-3:])) * 1e12 - settled_ps
    move = float(np.mean(v[:3]) - settled_dv)
    out = {"offset_ps": offset, "final_ps": final, "dv_move_mv": move * 1e3}
    if abs(offset) < min_offset_ps:
        out.update(ok=False, reason=f"the starting offset {offset:.1f} ps is too small to show a sign")
        return out
    shrinks = abs(final) <= 0.5 * abs(offset)
    right = np.sign(move) == np.sign(offset) * kvco_sign and abs(move) >= 1e-3
    out["ok"] = bool(shrinks and right)
    if not shrinks:
        out["reason"] = f"the offset went from {offset:.1f} to {final:.1f} ps"
    elif not right:
        out["reason"] = f"VCTRL moved {move * 1e3:+.1f} mV for an offset of {offset:+.1f} ps"
    return out


def cost(logtxt):
    keys = {"trantime": r"Transient analysis time\s*=\s*(\S+)", "traniter": r"Transient iterations\s*=\s*(\S+)",
            "tranpoints": r"Transient timepoints\s*=\s*(\S+)"}
    return {k: float(m.group(1)) for k, p in keys.items() if (m := re.search(p, logtxt))}


def model_side(env, ndiv, coarse, fine, params=None):
    """The model's block parameters at env's corner with the ring measured around the run's codes,
    the model built for the run's bias settle and, at tt, N = 32, its jitter estimate
    (scripts/qlk/model.py).  Run in a process of its own beside the transistor loop."""
    import pickle
    from . import model
    # three simulators beside the loop's own runs; at tt, N = 32 the jitter's kick runs make it the
    # bench's longest part (753 s waited for it on one core), so there it goes first to free cores
    common.set_parallel_runs(3)
    with common.urgent() if (env.corner, ndiv) == ("tt", 32) else contextlib.nullcontext():
        if params is None:
            params = model.extract(env, (ndiv,), {ndiv: (coarse, fine)})
            # for a rerun of the comparison alone (params=FILE)
            (Path(env.dir) / f"model_params_n{ndiv}.pickle").write_bytes(pickle.dumps(params))
        exe = model.build(Path(env.dir) / f"model_step_n{ndiv}", BIAS_CYCLES)
        jitter = None
        if env.corner == "tt" and ndiv == 32:
            try:
                jitter = model.jitter_s(env, params, ndiv=32)
            except (common.SimError, ValueError, KeyError, AttributeError) as e:
                log(f"loop: no model jitter: {e}")
    return {"params": params, "jitter": jitter, "exe": exe}


def compare_quiet(env, ndiv, side, coarse, fine, q):
    """The quiet step in the model against the quiet run: both overshoots (ps and % of the step)
    and settling times (cycles), both averaged phases' spreads over their last QUIET_FINAL cycles,
    then the rows.  A run whose fine code left the preset, in the transistor run or the model, is
    refused (measure.quiet_response)."""
    # the first decision after the load reads the detector before the dividers start: the model's
    # starts from the run's own stopped-divider output, else its comparator's offset alone decides
    stopped = stopped_output(q["stopped"], q["release"], float(side["params"]["blocks"]["cmp_tau_s"]))
    m = model_step(env, ndiv, side, coarse, fine, q["step_ps"], q["n"], level=QUIET_LEVEL, wait=QUIET_WAIT,
                   name="quiet", stopped=stopped)
    log(f"loop: quiet run: detector output as the comparator reads it before the release (dividers stopped) "
        f"{stopped * 1e3:+.2f} mV, the model's from its start to its divider's first sample")
    log("loop: quiet run: phase error (ps) per cycle: " + " ".join(f"{x*1e12:.2f}" for x in q["phase"]))
    log("loop: quiet run: fine code per cycle: " + " ".join(str(x) for x in q["fine"])
        + f" (before the dividers' start: {' '.join(str(x) for x in q['fine_before'])})")
    log("loop: quiet model: phase error (ps) per cycle: " + " ".join(f"{x*1e12:.2f}" for x in m["phase"]))
    log("loop: quiet model: fine code per cycle: " + " ".join(f"{x:.0f}" for x in m["fine"]))
    for who, ph in (("run", q["phase"]), ("model", m["phase"])):
        log(f"loop: quiet {who}: step response read whatever the fine code did "
            f"{measure.step_response(ph, n_avg=8, window=QUIET_FINAL)}")
    if np.any(np.asarray(q["fine_before"]) != q["preset"]):
        raise ValueError(f"the quiet run's fine code left {q['preset']} before the dividers started")
    try:
        tr = measure.quiet_response(q["phase"], q["fine"], n_avg=8, final=QUIET_FINAL)
    except ValueError as e:
        raise ValueError(f"the quiet run: {e}")
    try:
        mr = measure.quiet_response(m["phase"], m["fine"], n_avg=8, final=QUIET_FINAL)
    except ValueError as e:
        raise ValueError(f"the model's quiet step: {e}")
    for who, r in (("run", tr), ("model", mr)):
        log(f"loop: quiet {who}: step {r['step'] * 1e12:.2f} ps, overshoot {r['overshoot_s'] * 1e12:.3f} ps "
            f"({r['overshoot_pct']:.3f} %), settled in {r['settle_cycles']} cycles, averaged phase's spread "
            f"{r['spread_s'] * 1e12:.3f} ps over the last {QUIET_FINAL} cycles")
        common.figure(f"quiet_overshoot_{who}_ps", r["overshoot_s"] * 1e12, "{:.3f}")
        common.figure(f"quiet_overshoot_{who}_pct", r["overshoot_pct"], "{:.3f}")
        common.figure(f"quiet_settle_{who}_cycles", r["settle_cycles"], "{:d}")
        common.figure(f"quiet_spread_{who}_ps", r["spread_s"] * 1e12, "{:.3f}")
    try:
        common.figure("model_settle_error_pct", measure.relative_pct(mr["settle_cycles"], tr["settle_cycles"]), "{:.2f}")
    except ValueError as e:
        log(f"loop: no model_settle_error_pct: {e}")
    try:
        common.figure("model_overshoot_error_pct", measure.relative_pct(mr["overshoot_pct"], tr["overshoot_pct"]),
                      "{:.2f}")
    except ValueError as e:
        log(f"loop: no model_overshoot_error_pct: {e}")


def model_step(env, ndiv, side, coarse, fine, step_ps, cycles, level=LEVEL, wait=WAIT, name="step", stopped=None):
    """The same preset and phase step in the model: phase (s) and fine code per cycle from the
    divider's start, as many cycles as the transistor run has.  stopped: the detector's output
    (V) while the divider is stopped, from the transistor run (the model's own is the balance)."""
    from . import model
    params = side["params"]
    if stopped is not None:
        params = dict(params, blocks=dict(params["blocks"], qspd_vpd_stopped=float(stopped)))
    r = model.step_response(env, ndiv, coarse, fine, step_ps=step_ps, level=level, wait=wait,
                            cycles=RESET_CYCLES + BIAS_CYCLES + 8 + cycles, params=params,
                            bias_cycles=BIAS_CYCLES, exe=side["exe"], name=name)
    running = np.nonzero(np.asarray(r["running"]) > 0)[0]
    if len(running) < cycles:
        raise ValueError(f"the model ran {len(running)} cycles after its divider started, not {cycles}")
    k = running[0] + np.arange(cycles)
    return {"phase": np.asarray(r["phase_ps"], dtype=float)[k] * 1e-12,
            "fine": np.asarray(r["fine"], dtype=float)[k], "level": np.asarray(r["level"])[k]}


def main(env, args):
    """The two runs; with --behav (stand-ins) or `whole`, one run as far as RUN_CYCLES."""
    behav = getattr(args, "behav", False)
    rest = list(getattr(args, "rest", None) or [])
    if behav or "whole" in rest:
        return whole_run(env, behav, rest)
    # the loop's chain of runs is the sign-off's longest: each of its runs takes the next free core
    with common.urgent():
        return two_runs(env, rest)


def cpu_s():
    """User and system CPU time of this process and of the simulators it has waited for (s)."""
    import resource
    return sum(getattr(resource.getrusage(w), k) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for k in ("ru_utime", "ru_stime"))


def run_cost(logtxt, wall):
    use = cost(logtxt)
    pts = use.get("tranpoints")
    per = use["trantime"] / pts * 1e3 if pts and "trantime" in use else float("nan")
    return f"{pts or float('nan'):.0f} points, {per:.2f} ms a point, {wall:.0f} s wall"


def two_runs(env, rest):
    ndiv = env.ndiv
    if ndiv not in (28, 32):
        raise common.SimError(f"N={ndiv} is not allowed: N is 28 or 32")
    settle_cycles = next((int(r[7:]) for r in rest if r.startswith("cycles=")), SETTLE_CYCLES)
    folder = Path(env.dir)
    wall0 = time.time()
    cpu0 = cpu_s()
    coarse, fine, f_preset = find_codes(env, False, ndiv * FREF, folder, with_f=True)
    wall1 = time.time()
    cpu1 = cpu_s()
    log(f"loop: codes {coarse}/{fine} ({f_preset / 1e9:.4f} GHz) in {wall1 - wall0:.0f} s wall, "
        f"{cpu1 - cpu0:.0f} s CPU")
    given = next((r[7:] for r in rest if r.startswith("params=")), None)
    pool = None if "nomodel" in rest else ProcessPoolExecutor(max_workers=1)
    model_job = None
    if pool is not None:
        preset = None
        if given:
            import pickle
            preset = pickle.loads(Path(given).read_bytes())
        model_job = pool.submit(model_side, env, ndiv, coarse, fine, preset)
    try:
        fit, kvco = ring_fit(env, coarse, fine, f_preset)
        wall2 = time.time()
        cpu2 = cpu_s()
        log(f"loop: phase cell fitted to the ring bench in {wall2 - wall1:.0f} s wall, {cpu2 - cpu1:.0f} s CPU: "
            f"Kvco {kvco / 1e9:.3f} GHz/V; "
            + " ".join(f"{k}={v:.6g}" for k, v in fit.items()))

        # the settling run, and beside it the quiet run for the model comparison
        t_rst, tstop = timing(settle_cycles)
        params = dict(COARSE=coarse, FINE=fine, LEVEL=LEVEL, WAIT=WAIT, N32=int(ndiv == 32),
                      BIAS_CYCLES=BIAS_CYCLES, RELEASE_PS=release_ps(ndiv, start=START_PHASE_PS))
        log(f"loop: settling run, preset {params}")
        logic = logic_lines(folder, env.vdd, t_rst, **params)
        text = settle_deck(env, ndiv, logic, tstop, fit, folder)

        def settling():
            w = time.time()
            logtxt = common.run_ngspice(text, folder, "loop", tstop=tstop)
            log(f"loop: settling run {run_cost(logtxt, time.time() - w)}, "
                f"{ledger_cpu(folder, 'loop'):.0f} s CPU")

        def quiet_side():
            try:
                return quiet(env, folder / "quiet", coarse, fine, fit)
            except (common.SimError, ValueError) as e:
                return e

        _, quiet_res = common.side_by_side([settling, quiet_side], limit=2)
        if isinstance(quiet_res, Exception):
            log(f"loop: quiet run: {quiet_res}")
        rec = read_record(folder / "loop.dat")
        try:
            res = analyse(rec, env.vdd, ndiv, phase=True)
            held = coarse_held(rec, env.vdd, coarse, res["release"])
        except ValueError as e:
            raise common.SimError(f"loop: settling run: {e}")
        report(res, "settling run")
        if not held:
            log("loop: locked = 0: the settling run left its coarse band, where the phase cell is not fitted")
            common.figure("locked", 0, "{:d}")
            return 0
        if not res["locked"]:
            log(f"loop: locked = 0: the settling run's window spread is {res['spread_ps']:.2f} ps with levels "
                f"{sorted(set(int(x) for x in res.get('window_level', [])))}"
                + (f" ({res['reason']})" if "reason" in res else ""))
            common.figure("locked", 0, "{:d}")
            return 0

        # the check run: transistors, started in lock with a deliberate offset
        level = int(res["window_level"][-1])
        chk = check(env, folder / "check", coarse, res, kvco)
        c = chk["cycles"]
        log("loop: check run: phase error (ps) per cycle: " + " ".join(f"{x*1e12:.1f}" for x in c["error"]))
        log("loop: check run: rising edges' error (ps) per cycle: "
            + " ".join(f"{x*1e12:.1f}" for x in c["rise_error"]))
        log("loop: check run: VCTRL - VREF_LF (mV) per cycle: " + " ".join(f"{x*1e3:.1f}" for x in c["dv"]))
        log("loop: check run: fine code per cycle: " + " ".join(str(x) for x in c["fine"]))
        log(f"loop: check run: output cycles in each DIV_I cycle {[int(x) for x in chk['counts']]} (N = {ndiv})")
        k = chk["correction"]
        log(f"loop: check run: offset {k['offset_ps']:+.1f} ps from the settled phase, {k['final_ps']:+.1f} ps "
            f"after {CHECK_CYCLES} cycles; VCTRL - VREF_LF moved {k['dv_move_mv']:+.1f} mV "
            f"(Kvco {kvco / 1e9:+.3f} GHz/V); count {'right' if chk['count_ok'] else 'WRONG'}, "
            f"sign {'right' if k['ok'] else 'WRONG: ' + k.get('reason', '')}")
        if not (chk["count_ok"] and k["ok"]):
            log("loop: locked = 0: the settling run locked but the check run "
                + ("counts wrong" if not chk["count_ok"] else "does not correct with the right sign"))
            common.figure("locked", 0, "{:d}")
            return 0
        log(f"loop: locked = 1 (settling run: window spread {res['spread_ps']:.2f} ps at level {level}; "
            f"check run: count and sign right)")
        common.figure("locked", 1, "{:d}")
        log(f"loop: spurs {', '.join(f'{m} fref {v:.2f} dBc' for m, v in res['spurs'].items())} and phase error "
            f"{res['phase_error_ps']:.3f} ps at the pulses' centres ({res['phase_error_rise_ps']:.3f} ps at the "
            f"rising edges) from the settling run; power {chk['power_w'] * 1e3:.4f} mW from the check run")
        common.figure("spur_fref_dbc", res["spurs"][1], "{:.2f}")
        common.figure("spur_2fref_dbc", res["spurs"][2], "{:.2f}")
        common.figure("spur_4fref_dbc", res["spurs"][4], "{:.2f}")
        common.figure("phase_error_ps", abs(res["phase_error_ps"]), "{:.3f}")
        common.figure("power_mw", chk["power_w"] * 1e3, "{:.4f}")
        res["power_w"] = chk["power_w"]
        if model_job is not None:
            w = time.time()
            compare(env, ndiv, model_job, coarse, fine, res, run="settling run", quiet=quiet_res)
            log(f"loop: model side waited for {time.time() - w:.0f} s after the check run")
        log(f"loop: whole bench {time.time() - wall0:.0f} s wall, {cpu_s() - cpu0:.0f} s CPU in this process "
            f"and its simulators")
        return 0
    finally:
        stop(pool)


def quiet(env, folder, coarse, fine, fit):
    """The quiet run: the settling deck from the whole fine code at QUIET_LEVEL with QUIET_WAIT,
    released with the lock run's phase step, QUIET_CYCLES long.  Returns analyse_quiet's result
    with the run's cost."""
    ndiv = env.ndiv
    folder = Path(folder)
    t_rst, tstop = timing(QUIET_CYCLES)
    params = dict(COARSE=coarse, FINE=fine, LEVEL=QUIET_LEVEL, WAIT=QUIET_WAIT, N32=int(ndiv == 32),
                  BIAS_CYCLES=BIAS_CYCLES, RELEASE_PS=release_ps(ndiv, start=START_PHASE_PS))
    log(f"loop: quiet run, preset {params}")
    text = settle_deck(env, ndiv, logic_lines(folder, env.vdd, t_rst, **params), tstop, fit, folder)
    w = time.time()
    logtxt = common.run_ngspice(text, folder, "loop", tstop=tstop)
    cpu = ledger_cpu(folder, "loop")
    log(f"loop: quiet run {run_cost(logtxt, time.time() - w)}, {cpu:.0f} s CPU")
    rec = read_record(folder / "loop.dat")
    try:
        out = analyse_quiet(rec, env.vdd, fine)
        if not coarse_held(rec, env.vdd, coarse, out["release"]):
            raise ValueError("the coarse band moved")
    except ValueError as e:
        raise common.SimError(f"loop: quiet run: {e}")
    out.update(points=cost(logtxt).get("tranpoints"), cpu_s=cpu)
    return out


def analyse_quiet(rec, vdd, fine):
    """The quiet run's record: the phase, fine code and level per cycle from the first with a
    divider edge; the fine codes of the cycles after the release before it apart."""
    c = cycles(rec, vdd)
    valid = np.nonzero(np.isfinite(c["error"]))[0]
    if len(valid) == 0:
        raise ValueError("no cycle with a divider edge")
    first = int(valid[0])
    ph = c["error"][first:]
    if np.any(~np.isfinite(ph)):
        raise ValueError("a cycle slipped")
    return {"release": c["release"], "first": first, "n": len(ph), "phase": ph, "fine": c["fine"][first:],
            "fine_before": c["fine"][:first], "level": c["level"][first:], "preset": fine,
            "step_ps": float(ph[0]) * 1e12,
            "stopped": {k: rec[k][rec["time"] <= c["release"]] for k in STOPPED_RECORD}}


STOPPED_RECORD = ("time", "v(refck)", "v(xpll.pdp)", "v(xpll.pdn)")


def stopped_output(rec, release, tau):
    """What the comparator's first decision reads while the dividers are stopped: the detector's
    output outp - outn over the last whole reference cycle before the release, through a single
    pole of time constant tau (s), at REF_CK_LATE's rise (the cycle's mean plus the periodic part
    left there; the held divider leaves hundreds of mV of f_ref on the detector)."""
    from . import mismatch
    for k in STOPPED_RECORD:
        if k not in rec:
            raise ValueError(f"the record has no {k}")
    t = rec["time"]
    rises = measure.crossings(t, rec["v(refck)"], (np.max(rec["v(refck)"]) + np.min(rec["v(refck)"])) / 2)
    rises = rises[rises <= release - TREF]
    if len(rises) == 0:
        raise ValueError("no whole reference cycle before the release")
    r0 = float(rises[-1])
    pd = rec["v(xpll.pdp)"] - rec["v(xpll.pdn)"]
    try:
        ripple = mismatch.sampled_ripple(t, pd, r0, TREF, r0 + mismatch.sample_instant(), 1 / (2 * math.pi * tau))
    except common.SimError as e:
        raise ValueError(str(e))
    return measure.mean_over(t, pd, r0, r0 + TREF) + ripple


def ledger_cpu(folder, name):
    """CPU (user and system, s) of the last simulator run named `name` in folder's ledger: the run
    just ended (a working run's folder keeps the lines of the runs before it)."""
    path = Path(folder) / common.LEDGER
    if not path.exists():
        return float("nan")
    last = float("nan")
    for line in path.read_text().splitlines():
        parts = line.split("\t")
        if len(parts) == 5 and parts[1] == name:
            last = float(parts[2]) + float(parts[3])
    return last


def check(env, folder, coarse, res, kvco):
    """The check run from the settling run's result res (its last level, fine code, phase and
    VCTRL): the whole transistor deck, released on the logic's edge CHECK_BIAS_CYCLES + 1 with the
    settling run's fine code and level and aimed OFFSET_PS late of its phase; returns check_run's
    result."""
    ndiv = env.ndiv
    start = START_CHECK_PS.get((env.corner, ndiv), START_PS[ndiv])
    t_rst, tstop = check_timing()
    params = dict(COARSE=coarse, FINE=int(round(res["fine_mean"])), LEVEL=int(res["window_level"][-1]),
                  WAIT=WAIT, N32=int(ndiv == 32), BIAS_CYCLES=CHECK_BIAS_CYCLES, EARLY=1,
                  RELEASE_PS=release_ps(ndiv, step=res["phase_error_rise_ps"] + OFFSET_PS, start=start))
    log(f"loop: check run, preset {params} (the settling run's fine code, level and phase "
        f"{res['phase_error_ps']:.1f} ps, {res['phase_error_rise_ps']:.1f} ps at the rising edges, where START_CHECK_PS "
        f"aims, {OFFSET_PS} ps late of it); the reference from "
        f"{CHECK_PHASE_DEG:.0f} deg, reset to {t_rst * 1e9:.2f} ns, {tstop * 1e9:.2f} ns in all")
    text = deck(env, False, ndiv, logic_lines(folder, env.vdd, t_rst, **params), tstop, phase_deg=CHECK_PHASE_DEG,
                options=CHECK_OPTIONS)
    w = time.time()
    c = cpu_s()
    logtxt = common.run_ngspice(text, folder, "loop", tstop=tstop)
    log(f"loop: check run {run_cost(logtxt, time.time() - w)}, {cpu_s() - c:.0f} s CPU")
    try:
        return check_run(read_record(Path(folder) / "loop.dat"), env.vdd, ndiv, res["phase_error_ps"],
                         res["dv_mean"], kvco)
    except ValueError as e:
        raise common.SimError(f"loop: check run: {e}")


def stop(pool):
    """Shut the model's process down; one still running is ended (else the interpreter waits
    for it at exit, after a run that no longer needs it)."""
    if pool is None:
        return
    procs = list(getattr(pool, "_processes", {}).values())
    pool.shutdown(wait=False, cancel_futures=True)
    for proc in procs:
        if proc.is_alive():
            proc.terminate()


def coarse_held(rec, vdd, coarse, release):
    """The coarse lines after the release all read the preset band (thermometer: line i high
    when i < coarse)."""
    t = rec["time"]
    sel = t > release
    for k in range(15):
        v = rec[f"v(t{k})"][sel]
        want = k < coarse
        if np.any((v > vdd / 2) != want):
            return False
    return True


def check_run(rec, vdd, ndiv, settled_ps, settled_dv, kvco, cycles_n=CHECK_CYCLES):
    """The check run's record: per cycle from the first with a divider edge, the output cycles
    counted in each of the cycles_n DIV_I cycles after it (from the clk_out edge nearest one DIV_I
    edge to the one nearest the next: the divider's own count, which a correction that slews the
    clock's phase against the reference does not move), the correction and the power over those
    cycles.  That the count is N in every divider cycle and the phase error shrinks with no slip
    shows the loop at N f_ref."""
    c = cycles(rec, vdd)
    valid = np.nonzero(np.isfinite(c["error"]))[0]
    if len(valid) == 0:
        raise ValueError("no cycle with a divider edge")
    first = valid[0]
    if len(c["ref"]) < first + cycles_n + 1:
        raise ValueError(f"only {len(c['ref']) - first} cycles after the dividers started, {cycles_n + 1} needed")
    sl = slice(first, first + cycles_n + 1)
    if np.any(~np.isfinite(c["error"][sl])):
        raise ValueError("a cycle slipped")
    t = rec["time"]
    ref = c["ref"][sl]
    div = ref + c["rise_error"][sl]     # DIV_I's rising edges
    counts = cycle_counts(div, measure.crossings(t, rec["v(clk_out)"], vdd / 2))
    corr = correction(c["error"][sl], c["dv"][sl], settled_ps, settled_dv, 1 if kvco > 0 else -1)
    power = -vdd * measure.mean_over(t, rec["i(vdd)"], ref[0], ref[-1])
    cut = {k: c[k][sl] for k in ("error", "rise_error", "dv", "fine", "level")}
    return {"cycles": cut, "counts": counts, "count_ok": bool(np.all(counts == ndiv)),
            "correction": corr, "power_w": power}


def whole_run(env, behav, rest):
    run_cycles = RUN_CYCLES
    release_extra = None
    for r in rest:
        if r.startswith("swap="):
            SWAP.update(x for x in r[5:].split(",") if x)
        elif r.startswith("cycles="):
            run_cycles = int(r[7:])
        elif r.startswith("release="):
            release_extra = int(r[8:])
    ndiv = env.ndiv
    if ndiv not in (28, 32):
        raise common.SimError(f"N={ndiv} is not allowed: N is 28 or 32")
    folder = Path(env.dir)
    wall0 = time.time()
    ftarget = ndiv * FREF
    coarse, fine = find_codes(env, behav, ftarget, folder)
    # development: nomodel leaves the model out, params=FILE takes the model's parameters from a
    # pickle of model.extract made at this corner (one core either way)
    given = next((r[7:] for r in rest if r.startswith("params=")), None)
    pool = None if behav or "nomodel" in rest else ProcessPoolExecutor(max_workers=1)
    model_job = None
    if pool is not None:
        preset = None
        if given:
            import pickle
            preset = pickle.loads(Path(given).read_bytes())
        model_job = pool.submit(model_side, env, ndiv, coarse, fine, preset)
    t_rst, tstop = timing(run_cycles)
    params = dict(COARSE=coarse, FINE=fine, LEVEL=LEVEL, WAIT=WAIT, N32=int(ndiv == 32),
                  BIAS_CYCLES=BIAS_CYCLES,
                  RELEASE_PS=release_ps(ndiv) if release_extra is None else release_extra)
    try:
        log(f"loop: preset {params}")
        text = deck(env, behav, ndiv, logic_lines(folder, env.vdd, t_rst, **params), tstop)
        wall1 = time.time()
        logtxt = common.run_ngspice(text, folder, "loop", tstop=tstop)
        wall2 = time.time()
        use = cost(logtxt)
        per_point = use["trantime"] / use["tranpoints"] * 1e3 if use.get("tranpoints") else float("nan")
        log(f"loop: codes and presets {wall1 - wall0:.0f} s, ngspice {wall2 - wall1:.0f} s wall; rusage {use}; "
            f"{per_point:.2f} ms a time point")
        try:
            res = analyse(read_record(folder / "loop.dat"), env.vdd, ndiv)
        except ValueError as e:
            raise common.SimError(f"loop: {e}")
        report(res)
        if not res["locked"]:
            common.figure("locked", 0, "{:d}")
            return 0
        common.figure("locked", 1, "{:d}")
        common.figure("spur_fref_dbc", res["spurs"][1], "{:.2f}")
        common.figure("spur_2fref_dbc", res["spurs"][2], "{:.2f}")
        common.figure("spur_4fref_dbc", res["spurs"][4], "{:.2f}")
        common.figure("phase_error_ps", abs(res["phase_error_ps"]), "{:.3f}")
        common.figure("power_mw", res["power_w"] * 1e3, "{:.4f}")
        if model_job is not None:
            compare(env, ndiv, model_job, coarse, fine, res)
        log(f"loop: whole run {time.time() - wall0:.0f} s wall")
        return 0
    finally:
        if pool is not None:
            pool.shutdown(wait=False, cancel_futures=True)


def report(res, run="transistor run"):
    c = res["cycles"]
    log(f"loop: {run}: released at {res['release']*1e9:.2f} ns, {res['n_cycles']} cycles after it, dividers from "
        f"cycle {res['first']}, initial phase error {res['step_ps']:.1f} ps")
    log(f"loop: {run}: phase error (ps) per cycle: " + " ".join(f"{x*1e12:.1f}" for x in c["error"]))
    log(f"loop: {run}: rising edges' error (ps) per cycle: " + " ".join(f"{x*1e12:.1f}" for x in c["rise_error"]))
    log(f"loop: {run}: fine code per cycle: " + " ".join(str(x) for x in c["fine"]))
    log(f"loop: {run}: level per cycle: " + " ".join(str(x) for x in c["level"]))
    log(f"loop: {run}: VCTRL - VREF_LF (mV) per cycle: " + " ".join(f"{x*1e3:.1f}" for x in c["dv"]))
    if "response" in res:
        log(f"loop: {run}: step response (8-cycle average): {res['response']}")
    log(f"loop: {run}: window spread {res['spread_ps']:.2f} ps, lock test {res['locked']}")


def compare(env, ndiv, model_job, coarse, fine, res, run="transistor run", quiet=None):
    """The model's figures against this run (model_fine) and against the quiet run (model_settle
    and model_overshoot, DR-49); none printed where the model or the run gives nothing."""
    try:
        side = model_job.result()
    except (common.SimError, ValueError, KeyError, ImportError, OSError) as e:
        log(f"loop: no model figures: {e}")
        return
    if "response" not in res:
        log("loop: no model_fine figure: the transistor run's phase has a gap")
    else:
        try:
            n = res["n_cycles"] - res["first"]
            m = model_step(env, ndiv, side, coarse, fine, res["step_ps"], n)
            mr = measure.step_response(m["phase"], n_avg=8, window=WINDOW_CYCLES)
            mf = float(np.mean(m["fine"][-WINDOW_CYCLES:]))
            log("loop: model phase error (ps) per cycle: " + " ".join(f"{x*1e12:.1f}" for x in m["phase"]))
            log("loop: model fine code per cycle: " + " ".join(f"{x:.0f}" for x in m["fine"]))
            log("loop: model level per cycle: " + " ".join(str(x) for x in m["level"]))
            log(f"loop: model step response {mr} against the {run}'s {res['response']} (the sigma-delta's "
                f"sawtooth in both: not compared); settled fine {mf:.3f} (model) against {res['fine_mean']:.3f}")
            common.figure("model_fine_error_lsb", abs(mf - res["fine_mean"]), "{:.3f}")
        except (common.SimError, ValueError, KeyError, ImportError, OSError) as e:
            log(f"loop: no model_fine figure: {e}")
    if quiet is None or isinstance(quiet, Exception):
        log("loop: no model_settle_error_pct or model_overshoot_error_pct: no quiet run")
    else:
        try:
            compare_quiet(env, ndiv, side, coarse, fine, quiet)
        except (common.SimError, ValueError, KeyError, ImportError, OSError) as e:
            log(f"loop: no model_settle_error_pct or model_overshoot_error_pct: {e}")
    if env.corner == "tt" and ndiv == 32:
        if side["jitter"]:
            log(f"loop: model jitter {side['jitter'] * 1e12:.4f} ps rms")
            common.figure("fom_db", measure.fom_db(side["jitter"], res["power_w"]), "{:.2f}")
        else:
            log("loop: no fom_db: the model gives no jitter estimate")
