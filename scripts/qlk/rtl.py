"""Logic bench: every rtl/tb/tb_*.sv under Icarus (iverilog -g2012) and Verilator (--binary --timing).

Prints one figure, `failures = N`: the failed checks and assertions that the benches report on
their RESULT line, plus one for every bench that does not build, does not run to its RESULT line,
or exits non-zero, under each simulator. A simulator that is missing counts as a failure, never 0.
Simulator output goes to stderr and to logs in the run folder.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import common

RTL = ["qlk_integ.sv", "qlk_count.sv", "qlk_band.sv", "qlk_regs.sv", "qlk_lock.sv", "qlk_seq.sv",
       "quadlock_ctrl.sv"]
RESULT = re.compile(r"^RESULT checks=(\d+) failures=(\d+)\s*$", re.M)
TIMEOUT_S = 600  # a hung build or run is a failure, not a wait


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def run(cmd, cwd, logfile):
    """Run cmd; return (ok, text). Never raises: a tool that cannot run is reported as a failure."""
    try:
        with common.slot():
            p = common.run_process(cmd, cwd=cwd, name=Path(logfile).stem, timeout=TIMEOUT_S,
                                   env=dict(os.environ, OBJCACHE=""))
        text = p.stdout + p.stderr
        ok = p.returncode == 0
    except (OSError, subprocess.TimeoutExpired) as e:
        text, ok = f"{cmd[0]}: {e}", False
    Path(logfile).write_text(text)
    return ok, text


def judge(name, sim, ok, text):
    """Failures of one bench run: its reported failures, or 1 if it did not finish cleanly."""
    for line in text.splitlines():
        if line.startswith(("FAIL", "ASSERT")):
            log(f"  {sim} {name}: {line}")
    m = RESULT.findall(text)
    if not ok or not m:
        log(f"{sim} {name}: did not run to its RESULT line (exit ok={ok}) -> 1 failure")
        return 1
    checks, fails = int(m[-1][0]), int(m[-1][1])
    if checks == 0:
        log(f"{sim} {name}: no checks ran -> 1 failure")
        return 1
    log(f"{sim} {name}: {checks} checks, {fails} failed")
    return fails


def benches():
    return sorted((common.ROOT / "rtl" / "tb").glob("tb_*.sv"))


def sources(tb):
    """Files of one bench, in compile order: the model's (package first) for tb_model_*, the RTL, the bench."""
    model = []
    if tb.stem.startswith("tb_model_"):
        package = common.ROOT / "model" / "qlk_model_pkg.sv"
        model = [package] + sorted(p for p in (common.ROOT / "model").glob("qlk_*.sv") if p != package)
    return [str(p) for p in model] + [str(common.ROOT / "rtl" / f) for f in RTL] + [str(tb)]


def plusargs(tb):
    """A model bench reads its corner's parameters, tests/cases/model_<corner>.params (from its name)."""
    if not tb.stem.startswith("tb_model_"):
        return []
    return [f"+params={common.ROOT / 'tests' / 'cases' / ('model_' + tb.stem[len('tb_model_'):] + '.params')}"]


def icarus(tb, folder):
    folder.mkdir(parents=True, exist_ok=True)
    src = sources(tb)
    vvp = folder / f"{tb.stem}.vvp"
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        return False, "iverilog or vvp not found"
    ok, text = run(["iverilog", "-g2012", "-Wall", "-I", str(tb.parent), "-o", str(vvp), "-s", tb.stem] + src, folder,
                   folder / f"{tb.stem}.icarus_build.log")
    if not ok:
        return False, text
    return run(["vvp", "-n", str(vvp)] + plusargs(tb), folder, folder / f"{tb.stem}.icarus_run.log")


def verilator(tb, folder):
    folder.mkdir(parents=True, exist_ok=True)
    src = sources(tb)
    obj = folder / f"{tb.stem}.obj"
    if shutil.which("verilator") is None:
        return False, "verilator not found"
    # no -march=native (kit notes: gcc 12.2 miscompiles under it on some hosts)
    ok, text = run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", tb.stem, f"-I{tb.parent}",
                    "-Mdir", str(obj), "-o", tb.stem] + src, folder,
                   folder / f"{tb.stem}.verilator_build.log")
    if not ok:
        return False, text
    return run([str(obj / tb.stem)] + plusargs(tb), folder, folder / f"{tb.stem}.verilator_run.log")


def main(env, args):
    folder = Path(env.dir) / "rtl"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    tbs = benches()
    failures = 0
    if not tbs:
        log("no logic benches in rtl/tb -> 1 failure")
        failures += 1
    # each bench under each simulator in its own folder, side by side on the bench's cores
    jobs = [(tb, sim, fn) for tb in tbs for sim, fn in (("icarus", icarus), ("verilator", verilator))]
    results = common.side_by_side([lambda tb=tb, sim=sim, fn=fn: fn(tb, folder / f"{tb.stem}.{sim}")
                                   for tb, sim, fn in jobs])
    for (tb, sim, _), (ok, text) in zip(jobs, results):
        failures += judge(tb.stem, sim, ok, text)
    common.figure("failures", failures, "{:d}")
    return 0
