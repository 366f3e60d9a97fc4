import contextlib
import math
import os
import re
import shutil
import sys
from pathlib import Path

from . import common

FLOW = common.ROOT / "flow"
DESIGN = "quadlock_ctrl"
# openroad threads in routing, each holding one of the machine's cores; the stages before and
# after it run on one thread
ROUTE_THREADS = 2
STEPS = [("cts", 1), ("route", ROUTE_THREADS), ("finish", 1)]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
LVS_NOTE = ("LVS is not run: the stock 'make lvs' stops in cdl.tcl (can't read ::env(CDL_FILE)), as the asap7 "
            "platform sets no CDL_FILE and no KLAYOUT_LVS_FILE; no LVS figure is printed")

UNIT = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(common.SimError):
    """A report that is missing, garbled or shows an unconstrained design: no figure from it."""


def log(msg):
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def section(text, name):
    """The lines between '---- name' and the next '---- ' marker."""
    m = re.search(rf"^---- {re.escape(name)}\n(.*?)(?=^---- )", text, re.M | re.S)
    if not m:
        raise ReportError(f"report has no '{name}' section")
    return m.group(1)


def time_scale(text):
    """ns per reported time unit, from report_units."""
    m = re.search(r"^\s*time\s+1(fs|ps|ns|us)\s*$", section(text, "units"), re.M)
    if not m:
        raise ReportError("report_units gives no time unit")
    return UNIT[m.group(1)]


def worst_slack(text, kind):
    """Worst slack in ns, kind 'max' (setup) or 'min' (hold)."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", section(text, "worst slack"), re.M)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"worst slack {kind} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise ReportError(f"worst slack {kind} is {found[0]}: no constrained path")
    return value * time_scale(text)


def power_w(text):
    """Total power in W, the 'Total' row's fourth column of report_power."""
    body = section(text, "power")
    if "(Watts)" not in body:
        raise ReportError("report_power header has no (Watts)")
    m = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", body, re.M)
    if not m:
        raise ReportError("report_power has no Total row")
    return float(m.group(4))


def areas(text):
    """(cell area, core area) in um^2 and the cell count with fill and tap cells left out."""
    body = section(text, "area")
    cell = re.search(rf"^Design area ({NUMBER}) um\^2", body, re.M)
    core = re.search(rf"^core area ({NUMBER}) um\^2", body, re.M)
    total = re.search(r"^\s*Total\s+(\d+)\s", body, re.M)
    if not (cell and core and total):
        raise ReportError("area section lacks design area, core area or the cell total")
    physical = sum(int(n) for n in re.findall(r"^\s*(?:Fill|Tap) cell\s+(\d+)\s", body, re.M))
    return float(cell.group(1)), float(core.group(1)), int(total.group(1)) - physical


def check_setup(text):
    """check_setup must print nothing: an unconstrained endpoint or a loop makes the slack meaningless."""
    lines = [line for line in section(text, "check_setup").splitlines() if line.strip()]
    if lines:
        raise ReportError("check_setup is not clean: " + "; ".join(lines[:5]))


def corner_figures(text):
    """Figures of one corner's timing report."""
    if "---- end" not in text:
        raise ReportError("timing report did not run to its end")
    check_setup(text)
    cell, core, count = areas(text)
    return {"setup": worst_slack(text, "max"), "hold": worst_slack(text, "min"), "power": power_w(text),
            "cell_area": cell, "core_area": core, "cells": count}


def worst(corners):
    """The worse of the corners for each figure: least slack, most power; areas must agree."""
    if set(corners) != set(CORNERS):
        raise ReportError(f"corners {sorted(corners)}, expected {sorted(CORNERS)}")
    values = list(corners.values())
    for key in ("cell_area", "core_area", "cells"):
        if len({v[key] for v in values}) != 1:
            raise ReportError(f"{key} differs between corners: one layout was not timed")
    return {"setup": min(v["setup"] for v in values), "hold": min(v["hold"] for v in values),
            "power": max(v["power"] for v in values), "cell_area": values[0]["cell_area"],
            "core_area": values[0]["core_area"], "cells": values[0]["cells"]}


def drc_errors(route_log, drc_report):
    """Violations of the final route: the detailed router's last count ('Number of violations'
    after its last iteration, before 'Complete detail routing'), and never fewer than the
    violations its final report (-output_drc) lists."""
    done = route_log.rfind("Complete detail routing")
    if done < 0:
        raise ReportError("detailed route log has no 'Complete detail routing'")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log[:done])
    if not counts:
        raise ReportError("detailed route log has no violation count")
    if drc_report is None:
        raise ReportError("detailed router's DRC report is missing")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    return max(int(counts[-1]), listed)


def stage_times(log_dir):
    """(stage, wall s, cpu s) of each ORFS step log, from its 'Elapsed time' line."""
    rows = []
    pattern = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")
    for path in sorted(Path(log_dir).glob("*.log")):
        found = pattern.findall(path.read_text(errors="replace"))
        if found:
            h, m, s, user, system = found[-1]
            rows.append((path.stem, int(h or 0) * 3600 + int(m) * 60 + float(s), float(user) + float(system)))
    return rows


@contextlib.contextmanager
def cores(n):
    with contextlib.ExitStack() as stack:
        for _ in range(n):
            stack.enter_context(common.slot())
        yield


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").exists():
        raise common.SimError(f"no ORFS flow at {home} (FLOW_HOME)")
    return home


def make(home, work, targets, logfile, threads=1):
    """Run the ORFS Makefile on the design, results under `work`; return its output."""
    cmd = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
           f"NUM_CORES={threads}"] + targets
    Path(work).mkdir(parents=True, exist_ok=True)
    with cores(threads):
        p = common.run_process(cmd, cwd=work, name=" ".join(targets)[:60])
    text = p.stdout + p.stderr
    Path(logfile).write_text(text)
    if p.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-20:])
        raise common.SimError(f"ORFS make {' '.join(targets)} failed (exit {p.returncode}):\n{tail}")
    return text


def variables(home, work, names, logfile):
    """Values of ORFS make variables for this design (print-NAME)."""
    text = make(home, work, [f"print-{n}" for n in names], logfile)
    out = {}
    for n in names:
        m = re.search(rf"^{n}: (.*)$", text, re.M)
        if not m or not m.group(1).split():
            raise common.SimError(f"ORFS variable {n} is empty")
        out[n] = m.group(1).split()
    return out


def timing(work, corner, libs, rcx, results):
    """One corner's timing report on the routed design."""
    env = dict(os.environ, TIMING_LIBS=" ".join(libs), TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"), TIMING_RCX=rcx,
               TIMING_SPEF=str(work / f"timing_{corner}.spef"))
    cmd = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "timing.tcl")]
    with common.slot():
        p = common.run_process(cmd, cwd=work, name=f"timing {corner}", env=env)
    text = p.stdout + p.stderr
    (work / f"timing_{corner}.rpt").write_text(text)
    if p.returncode != 0:
        raise common.SimError(f"timing session at {corner} failed (exit {p.returncode})")
    return text


def main(env, args):
    common.set_parallel_runs(ROUTE_THREADS)   # the router's cores in this process, without waiting for idle ones
    home = flow_home()
    work = Path(env.dir) / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    found = variables(home, work, list(CORNERS.values()) + ["RCX_RULES"], work / "variables.log")
    for target, threads in STEPS:
        make(home, work, [target], work / f"orfs_{target}.log", threads)
    base = Path("asap7") / DESIGN / "base"
    results, reports, logs = (work / kind / base for kind in ("results", "reports", "logs"))

    rows = stage_times(logs)
    for stage, wall, cpu in rows:
        log(f"stage {stage:<24} {wall:8.1f} s wall {cpu:8.1f} s cpu")
    log(f"stages in all {sum(r[1] for r in rows):8.1f} s wall {sum(r[2] for r in rows):8.1f} s cpu")

    corners = {}
    for corner, key in CORNERS.items():
        corners[corner] = corner_figures(timing(work, corner, found[key], found["RCX_RULES"][0], results))
        log(f"{corner}: setup {corners[corner]['setup']:.4f} ns, hold {corners[corner]['hold']:.4f} ns, "
            f"power {corners[corner]['power'] * 1e3:.4f} mW")
    figures = worst(corners)

    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    if not route_log.exists():
        raise ReportError(f"missing {route_log}")
    drc = drc_errors(route_log.read_text(), drc_report.read_text() if drc_report.exists() else None)
    log(f"drc_errors from {route_log.name} and {drc_report.name}")
    log(LVS_NOTE)

    common.figure("setup_slack_ns", figures["setup"], "{:.4f}")
    common.figure("hold_slack_ns", figures["hold"], "{:.4f}")
    common.figure("drc_errors", drc, "{:d}")
    common.figure("cell_area_um2", figures["cell_area"], "{:.2f}")
    common.figure("core_area_um2", figures["core_area"], "{:.2f}")
    common.figure("cell_count", figures["cells"], "{:d}")
    common.figure("power_mw", figures["power"] * 1e3, "{:.4f}")
    return 0
