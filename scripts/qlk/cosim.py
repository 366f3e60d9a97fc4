"""Co-simulation of the logic in ngspice: quadlock_ctrl under Icarus through XSPICE d_cosim.

The loop bench co-simulates benches/quadlock_cosim.sv, which holds quadlock_ctrl and drives its
register port with the override writes after reset release.  d_cosim maps the module's input
ports in order onto its first vector and the outputs onto the second, a multi-bit port MSB
first, one analog node a bit.  Every bridge and the d_cosim instance has its delay set (XSPICE
defaults to 1 ns).  The modules carry `timescale 1ns / 1ps`, so the logic resolves 1 ps.
A short deck checks the wiring and measures d_cosim's cost a step:
    cd scripts && python3 -m qlk.cosim [--corner tt]
"""
import subprocess
import sys
import time
from pathlib import Path

from . import common

RTL_DIR = common.ROOT / "rtl"
WRAPPER = common.ROOT / "benches" / "quadlock_cosim.sv"
TOP = "quadlock_cosim"

INPUTS = [("clk", 1), ("clk_late", 1), ("rst_n", 1), ("cmp_up", 1), ("div_i", 1), ("div_q", 1)]
OUTPUTS = [("t", 15), ("f", 8), ("ota_en", 1), ("park", 1), ("gsel", 1), ("ring_en", 1),
           ("div_en", 1), ("lock", 1), ("lol", 1), ("level", 4)]
PARAMETERS = ("COARSE", "FINE", "LEVEL", "WAIT", "N32", "BIAS_CYCLES", "RELEASE_PS", "EARLY")


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def build(folder, **params):
    """Compile the logic and the wrapper for d_cosim into folder; return the .vvp path.

    params: the wrapper's parameters (COARSE=5, FINE=176, ...), integers.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{TOP}.vvp"
    if vvp.exists():
        vvp.unlink()
    bad = [k for k in params if k not in PARAMETERS]
    if bad:
        raise common.SimError(f"cosim: unknown wrapper parameter(s) {', '.join(bad)}")
    from .rtl import RTL
    src = [str(RTL_DIR / f) for f in RTL]
    missing = [s for s in src if not Path(s).exists()]
    if missing:
        raise common.SimError(f"cosim: missing logic source(s) {', '.join(missing)}")
    args = [f"-P{TOP}.{k}={int(v)}" for k, v in params.items()]
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", TOP] + args + src + [str(WRAPPER)]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise common.SimError(f"iverilog could not run: {e}")
    (folder / f"{TOP}.iverilog.log").write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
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


T = 4e-9                 # reference period
FIRST = 1e-9             # first clk rising edge
RESET_EDGES = 2          # rst_n rises a quarter period before edge RESET_EDGES
BIAS = 10                # the smoke deck's bias-settle cycles
EDGES = 56               # edges the deck runs
STEP = 10e-12
SMOKE = dict(COARSE=5, FINE=150, LEVEL=4, WAIT=0, N32=1, BIAS_CYCLES=BIAS, RELEASE_PS=700)


def edge(j):
    """Time of the j-th rising clk edge (j >= 0)."""
    return FIRST + j * T


def smoke_deck(env, vvp):
    vdd = env.vdd
    rise = edge(RESET_EDGES) - T / 4
    lines = [f"* cosim smoke", f".include {env.header}", ".option method=trap",
             f"vclk clk 0 pulse(0 {vdd} {FIRST - 10e-12} 20p 20p {T / 2 - 20e-12} {T})",
             f"vlate clk_late 0 pulse(0 {vdd} {FIRST + T / 8 - 10e-12} 20p 20p {T / 2 - 20e-12} {T})",
             f"vdi div_i 0 pulse(0 {vdd} {FIRST - 10e-12} 20p 20p {T / 2 - 20e-12} {T})",
             f"vdq div_q 0 pulse(0 {vdd} {FIRST + T / 4 - 10e-12} 20p 20p {T / 2 - 20e-12} {T})",
             f"vrst rst_n 0 pwl(0 0 {rise:.4e} 0 {rise + 20e-12:.4e} {vdd})",
             f"vup cmp_up 0 {vdd}"]
    lines += instance_lines(vvp, vdd)
    probes = {"pre": edge(RESET_EDGES + BIAS - 2) + T / 2, "rel": edge(EDGES - 1) + T / 2}
    for key, t in probes.items():
        for n in [b for p, w in OUTPUTS for b in bits(p, w)]:
            lines.append(f".meas tran {key}_{n} find v({n}) at={t:.6e}")
    lines += [f".meas tran ring_rise when v(ring_en)={vdd / 2} rise=1",
              f".meas tran park_fall when v(park)={vdd / 2} fall=1"]
    for j in range(RESET_EDGES, EDGES):
        for i in range(8):
            lines.append(f".meas tran e{j}_f{i} find v(f{i}) at={edge(j) + T / 2:.6e}")
        for i in range(4):
            lines.append(f".meas tran e{j}_level{i} find v(level{i}) at={edge(j) + T / 2:.6e}")
    tstop = edge(EDGES) + 1e-9
    lines += [f".tran {STEP} {tstop:.6e} 0 {STEP}", ".option acct", ".end"]
    return "\n".join(lines) + "\n"


def word(m, key, name, width, vdd):
    vals = [m.get(f"{key}_{name}{i}" if width > 1 else f"{key}_{name}") for i in range(width)]
    if any(v is None for v in vals):
        raise common.SimError(f"cosim smoke: {key} {name} not measured")
    return sum(1 << i for i, v in enumerate(vals) if v > vdd / 2)


def smoke(env):
    """Run the smoke deck once; return a dict of results (failures counts the failed checks)."""
    folder = Path(env.dir) / "cosim"
    vvp = build(folder, **SMOKE)
    t0 = time.time()
    lg = common.run_ngspice(smoke_deck(env, vvp), folder, "smoke")
    wall = time.time() - t0
    m = common.parse_meas(lg)
    vdd = env.vdd
    fails = 0

    def check(ok, what):
        nonlocal fails
        log(f"{'PASS' if ok else 'FAIL'} cosim {what}")
        fails += 0 if ok else 1

    pre = {n: word(m, "pre", n, w, vdd) for n, w in OUTPUTS}
    rel = {n: word(m, "rel", n, w, vdd) for n, w in OUTPUTS}
    check(pre["ring_en"] == 0 and pre["div_en"] == 0 and pre["ota_en"] == 0 and pre["park"] == 1,
          f"bias settle: ring_en {pre['ring_en']} div_en {pre['div_en']} ota_en {pre['ota_en']} "
          f"park {pre['park']} (0 0 0 1)")
    check(rel["ring_en"] == 1 and rel["div_en"] == 1 and rel["ota_en"] == 1 and rel["park"] == 0,
          f"released: ring_en {rel['ring_en']} div_en {rel['div_en']} ota_en {rel['ota_en']} "
          f"park {rel['park']} (1 1 1 0)")
    therm = (1 << SMOKE["COARSE"]) - 1
    check(rel["t"] == therm and rel["gsel"] == SMOKE["N32"],
          f"coarse lines {rel['t']:015b} (expect {therm:015b}), gsel {rel['gsel']}")
    rr = m.get("ring_rise")
    lag = None if rr is None else (rr - FIRST) % T
    check(lag is not None and abs(lag - SMOKE["RELEASE_PS"] * 1e-12 - 30e-12) < 30e-12,
          f"release {None if lag is None else round(lag * 1e12)} ps after clk "
          f"(RELEASE_PS {SMOKE['RELEASE_PS']} plus the bridges' 30 ps)")
    # from the release, one decision a cycle (WAIT 0), each 1/16 LSB down (cmp_up = 1)
    codes = {j: word(m, f"e{j}", "f", 8, vdd) for j in range(RESET_EDGES, EDGES)}
    levels = {j: word(m, f"e{j}", "level", 4, vdd) for j in range(RESET_EDGES, EDGES)}
    rel_edge = next(j for j in range(RESET_EDGES, EDGES) if edge(j) + T / 2 > rr) if rr else None
    start = codes.get(rel_edge)
    expect = SMOKE["FINE"] - (EDGES - 1 - rel_edge) / 16 if rel_edge else None
    check(start == SMOKE["FINE"], f"fine code at release {start} (preset {SMOKE['FINE']})")
    check(rel_edge is not None and abs(codes[EDGES - 1] - expect) < 1 and
          max(codes[j] for j in range(rel_edge, EDGES)) <= SMOKE["FINE"],
          f"cmp_up = 1 takes 1/16 LSB a cycle off: {codes[EDGES - 1]} after {EDGES - 1 - (rel_edge or 0)} "
          f"cycles (expect {expect})")
    lv = [levels[j] for j in range(rel_edge or EDGES, EDGES)]
    check(lv and all(x == SMOKE["LEVEL"] for x in lv), f"step level {set(lv)} (preset {SMOKE['LEVEL']})")
    pts = tan = None
    for line in lg.splitlines():
        s = line.strip().lower()
        if s.startswith("transient timepoints"):
            pts = float(s.split()[-1])
        if s.startswith("transient analysis time"):
            tan = float(s.split()[-1])
    res = {"cosim_failures": fails, "cosim_points": pts, "cosim_analysis_s": tan,
           "cosim_wall_s": wall, "cosim_us_per_step": (tan / pts * 1e6) if pts and tan else None}
    log(f"cosim smoke: {res}")
    return res


def main(env, args=None):
    r = smoke(env)
    common.figure("cosim_failures", r["cosim_failures"], "{:d}")
    if r["cosim_us_per_step"] is None:
        raise common.SimError("cosim smoke: the step count or analysis time is missing from the log")
    common.figure("cosim_us_per_step", r["cosim_us_per_step"])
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
