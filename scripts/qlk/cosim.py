"""Co-simulation of the logic in ngspice: quadlock_ctrl under Icarus through XSPICE d_cosim.

    build(folder)          compile rtl/quadlock_ctrl.sv (+ qlk_integ) with iverilog; the .vvp path
    instance_lines(...)    SPICE lines: the bridge models, adc_bridge in, the d_cosim instance,
                           dac_bridge out, wired to analog nodes named like the ports
    smoke(env)             a short deck: clock, reset and a scripted comparator; checks that the
                           fine code moves as the gears say, and measures d_cosim's cost a step

d_cosim maps the module's input ports in order onto its first vector and the outputs onto the
second, a multi-bit port MSB first, one node per bit. The analog nodes are clk, rst_n, cmp_up,
n32, ovr_en, ovr_coarse0..3, ovr_fine0..7 (in) and t0..t14, f0..f7, ota_en, park, gsel, ring_en,
div_en, gear (out), each optionally prefixed. Every bridge and the d_cosim instance has its delay
set (XSPICE defaults to 1 ns). The modules carry `timescale 1ns / 1ps`, so the logic resolves
1 ps. Run the smoke deck alone with: cd scripts && python3 -m qlk.cosim [--corner tt]
"""
import subprocess
import sys
import time
from pathlib import Path

from . import common

RTL = ["qlk_integ.sv", "quadlock_ctrl.sv"]
TOP = "quadlock_ctrl"

# the top's ports, in declaration order: (name, width)
INPUTS = [("clk", 1), ("rst_n", 1), ("cmp_up", 1), ("n32", 1), ("ovr_en", 1),
          ("ovr_coarse", 4), ("ovr_fine", 8)]
OUTPUTS = [("t", 15), ("f", 8), ("ota_en", 1), ("park", 1), ("gsel", 1), ("ring_en", 1),
           ("div_en", 1), ("gear", 1)]


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def build(folder):
    """Compile the logic for d_cosim into folder; return the .vvp path (SimError if it fails)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{TOP}.vvp"
    src = [str(common.ROOT / "rtl" / f) for f in RTL]
    try:
        p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", TOP] + src,
                           capture_output=True, text=True)
    except OSError as e:
        raise common.SimError(f"iverilog could not run: {e}")
    (folder / f"{TOP}.iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not vvp.exists():
        raise common.SimError(f"iverilog failed on {TOP}:\n{p.stdout}{p.stderr}")
    return vvp


def bits(name, width, prefix=""):
    """Analog node names of one port, MSB first (d_cosim's order)."""
    if width == 1:
        return [f"{prefix}{name}"]
    return [f"{prefix}{name}{i}" for i in reversed(range(width))]


def instance_lines(vvp, vdd, name="qlk", prefix="", delay="10p", edge="10p", load="1f"):
    """SPICE lines that put the co-simulated logic between analog nodes named like its ports.

    vvp: the compiled logic (build()); vdd: the digital high level in volts (the corner's);
    name: instance and model prefix; prefix: put before every analog node name;
    delay: d_cosim's output delay; edge: the bridges' delays and the dac's rise and fall;
    load: the dac_bridge's input load (digital side).
    """
    ain = [n for p, w in INPUTS for n in bits(p, w, prefix)]
    aout = [n for p, w in OUTPUTS for n in bits(p, w, prefix)]
    din = [f"{name}_i_{n}" for n in ain]
    dout = [f"{name}_o_{n}" for n in aout]
    vt = vdd / 2
    return [
        f"* logic: {TOP} under Icarus (d_cosim), {len(ain)} inputs and {len(aout)} outputs",
        f".model {name}_adc adc_bridge in_low={vt:.4f} in_high={vt:.4f} "
        f"rise_delay={edge} fall_delay={edge}",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vt:.4f} "
        f"input_load={load} t_rise={edge} t_fall={edge}",
        f'.model {name}_ctrl d_cosim simulation="ivlng" sim_args=["{Path(vvp).resolve()}"] '
        f"delay={delay}",
        f"a{name}_in [{' '.join(ain)}] [{' '.join(din)}] {name}_adc",
        f"a{name} [{' '.join(din)}] [{' '.join(dout)}] {name}_ctrl",
        f"a{name}_out [{' '.join(dout)}] [{' '.join(aout)}] {name}_dac",
    ]


# ---- smoke deck ----
T = 4e-9                 # reference period
FIRST = 2                # clk rises at 2 + 4 m ns; rst_n rises before edge m = FIRST
N_EDGES = 60             # edges after reset that the deck runs
STEP = 10e-12            # max step: the logic's edges, not transistors, set it
UP_TO_1, UP_TO_0 = 20, 40  # cmp_up goes 1 after edge 20 after reset, back to 0 after edge 40


def edge(j):
    """Time of the j-th rising clock edge after reset release (j >= 1)."""
    return 2e-9 + (FIRST + j - 1) * T


def sample(j):
    """Mid-cycle after edge j: the logic's outputs have settled."""
    return edge(j) + T / 2


def smoke_deck(env, vvp, with_logic=True):
    vdd = env.vdd
    lines = [f"* cosim smoke{'' if with_logic else ' (bridges and sources only)'}",
             f".include {env.header}", ".option method=trap",
             "vdd vdd 0 {vdd}",
             f"vclk clk 0 PULSE(0 {vdd} 2n 20p 20p {T / 2 - 20e-12} {T})",
             f"vrst rst_n 0 PWL(0 0 {edge(1) - T / 4} 0 {edge(1) - T / 4 + 20e-12} {vdd})",
             f"vup cmp_up 0 PWL(0 0 {sample(UP_TO_1)} 0 {sample(UP_TO_1) + 20e-12} {vdd} "
             f"{sample(UP_TO_0)} {vdd} {sample(UP_TO_0) + 20e-12} 0)",
             f"vn32 n32 0 {vdd}", "vovr ovr_en 0 0"]
    lines += [f"vc{i} ovr_coarse{i} 0 0" for i in range(4)]
    lines += [f"vf{i} ovr_fine{i} 0 0" for i in range(8)]
    if with_logic:
        lines += instance_lines(vvp, vdd)
    else:
        # the same analog loads without the logic: outputs held by resistors
        lines += [f"r{n} {n} 0 1k" for p, w in OUTPUTS for n in bits(p, w)]
        lines += [f"r{n} {n} 0 1meg" for p, w in INPUTS for n in bits(p, w)]
    meas = []
    checks = {"reset": None} | {f"e{j}": j for j in range(1, N_EDGES + 1)}
    for key, j in checks.items():
        t = edge(1) - T / 2 if j is None else sample(j)
        for i in range(8):
            meas.append(f".meas tran {key}_f{i} FIND v(f{i}) AT={t:.6e}")
        meas.append(f".meas tran {key}_gear FIND v(gear) AT={t:.6e}")
    for i in range(15):
        meas.append(f".meas tran reset_t{i} FIND v(t{i}) AT={edge(1) - T / 2:.6e}")
    for n in ("ota_en", "park", "gsel", "ring_en", "div_en"):
        meas.append(f".meas tran reset_{n} FIND v({n}) AT={edge(1) - T / 2:.6e}")
    tstop = sample(N_EDGES) + 1e-9
    lines += meas if with_logic else [f".meas tran clk_end FIND v(clk) AT={sample(N_EDGES):.6e}"]
    lines += [f".tran {STEP} {tstop:.6e} 0 {STEP}", ".option acct", ".end"]
    return "\n".join(lines) + "\n"


def run_stats(log_text):
    m = common.parse_meas(log_text)
    pts = None
    tt = None
    for line in log_text.splitlines():
        s = line.strip()
        if s.lower().startswith("transient timepoints"):
            pts = float(s.split()[-1])
        if s.lower().startswith("transient analysis time"):
            tt = float(s.split()[-1])
    return m, pts, tt


def code(m, key, vdd):
    vals = [m.get(f"{key}_f{i}") for i in range(8)]
    if any(v is None for v in vals):
        raise common.SimError(f"cosim smoke: fine code at {key} not measured")
    return sum((1 << i) for i, v in enumerate(vals) if v > vdd / 2)


def smoke(env):
    """Run the smoke deck once; return a dict of results (failures counts the failed checks)."""
    folder = Path(env.dir) / "cosim"
    vvp = build(folder)
    t0 = time.time()
    lg = common.run_ngspice(smoke_deck(env, vvp), folder, "smoke")
    wall = time.time() - t0
    m, pts, tan = run_stats(lg)
    lg0 = common.run_ngspice(smoke_deck(env, vvp, with_logic=False), folder, "smoke_nologic")
    _, pts0, tan0 = run_stats(lg0)
    vdd = env.vdd
    fails = 0

    def check(ok, what):
        nonlocal fails
        log(f"{'PASS' if ok else 'FAIL'} cosim {what}")
        fails += 0 if ok else 1

    f = {j: code(m, f"e{j}", vdd) for j in range(1, N_EDGES + 1)}
    g = {j: (m.get(f"e{j}_gear") or 0) > vdd / 2 for j in range(1, N_EDGES + 1)}
    f_rst = code(m, "reset", vdd)
    therm = [(m.get(f"reset_t{i}") or 0) > vdd / 2 for i in range(15)]
    check(f_rst == 128 and therm == [True] * 8 + [False] * 7,
          f"reset: fine {f_rst} (128), t {''.join('1' if b else '0' for b in therm)} (t0..t7 high)")
    ctl = {n: m.get(f"reset_{n}") for n in ("ota_en", "park", "gsel", "ring_en", "div_en")}
    check(all(v is not None for v in ctl.values()) and ctl["ota_en"] > vdd / 2 and ctl["park"] < vdd / 2
          and ctl["gsel"] > vdd / 2 and ctl["ring_en"] > vdd / 2 and ctl["div_en"] > vdd / 2,
          f"controls at reset: {ctl}")
    # acquiring: +1 every second edge from the first, cmp_up = 0
    acq = [f[j] for j in range(1, UP_TO_1 + 1)]
    exp = [128 + (j + 1) // 2 for j in range(1, UP_TO_1 + 1)]
    check(acq == exp and not any(g[j] for j in range(1, UP_TO_1 + 1)),
          f"acquiring +1 every 2nd edge: {acq[0]}..{acq[-1]} (expect {exp[0]}..{exp[-1]})")
    # reversal after edge UP_TO_1: held through the reversal edge and 16 more, then down
    top = exp[-1]
    held = [j for j in range(UP_TO_1 + 1, N_EDGES + 1) if f[j] == top]
    first_down = min((j for j in range(UP_TO_1 + 1, N_EDGES + 1) if f[j] < top), default=None)
    check(first_down == UP_TO_1 + 18 and len(held) == 17,
          f"reversal hold: {top} held on edges {UP_TO_1 + 1}..{first_down and first_down - 1}, "
          f"first step down on edge {first_down} (expect {UP_TO_1 + 18})")
    # second reversal (cmp_up back to 0 after edge UP_TO_0): locked gear at edge UP_TO_0 + 2
    lock_edge = min((j for j in range(1, N_EDGES + 1) if g[j]), default=None)
    check(lock_edge == UP_TO_0 + 2, f"locked gear from edge {lock_edge} (expect {UP_TO_0 + 2})")
    # locked: +1/16 LSB a cycle, so the code is base or base + 1 for 16 edges, base + 1 after
    base = f[lock_edge] if lock_edge else -1
    win = [f[j] for j in range(lock_edge + 1, lock_edge + 16)] if lock_edge else []
    n_hi = sum(1 for v in win if v == base + 1)
    check(lock_edge is not None and all(v in (base, base + 1) for v in win) and 4 <= n_hi <= 11
          and f[lock_edge + 16] == base + 1,
          f"locked gear: {base} then {win} (sigma-delta between {base} and {base + 1}, "
          f"{n_hi}/15 high), {f.get(lock_edge + 16) if lock_edge else None} after 16 edges "
          f"(expect {base + 1})")
    res = {"cosim_failures": fails,
           "cosim_points": pts, "cosim_analysis_s": tan, "cosim_wall_s": wall,
           "cosim_us_per_step": (tan / pts * 1e6) if pts and tan else None,
           "nologic_us_per_step": (tan0 / pts0 * 1e6) if pts0 and tan0 else None}
    log(f"cosim smoke: {res}")
    return res


def main(env, args=None):
    r = smoke(env)
    common.figure("cosim_failures", r["cosim_failures"], "{:d}")
    for k in ("cosim_us_per_step", "nologic_us_per_step"):
        if r[k] is None:
            raise common.SimError(f"cosim smoke: {k} not found in the log")
        common.figure(k, r[k])
    return 0


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    try:
        sys.exit(main(common.Env(common.dev_env(a.corner, name="cosim")), a))
    except common.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
