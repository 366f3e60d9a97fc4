#!/usr/bin/env python3
"""CPU and wall time of every bench run in a sign-off run's folder, by bench and point.

A bench run is a folder holding signoff's command line (command.log.cmd, or run.log.cmd for a
plain deck).  Its CPU time is the sum of its simulators' own user and system time, read from the
ledgers (simulators.tsv) that scripts/qlk/common.run_process writes below it; a plain deck that
signoff runs itself has no ledger, and its ngspice log's elapsed time stands in.  Its wall time
runs from the command line's file to the last file written in the run's folder.
"""
import argparse
import os
import re
import sys
from pathlib import Path

LEDGER = "simulators.tsv"
STARTS = ("command.log.cmd", "run.log.cmd")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


class TimeError(RuntimeError):
    pass


def ledger_cpu(path):
    """(simulator runs, CPU s) of one ledger; a line that does not parse is an error."""
    runs, cpu = 0, 0.0
    for k, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split("\t")
        try:
            if len(parts) != 5:
                raise ValueError(f"{len(parts)} fields")
            user, system, wall = (float(x) for x in parts[2:])
            if min(user, system, wall) < 0:
                raise ValueError("a negative time")
        except ValueError as e:
            raise TimeError(f"{path}:{k}: not a ledger line ({e}): {line!r}")
        runs += 1
        cpu += user + system
    return runs, cpu


def run_times(folder):
    """dict(runs, cpu_s, wall_s, start, end, source) of one bench run's folder."""
    folder = Path(folder)
    start_file = next((folder / s for s in STARTS if (folder / s).exists()), None)
    if start_file is None:
        raise TimeError(f"{folder}: no command line file ({' or '.join(STARTS)})")
    runs, cpu, ledgers = 0, 0.0, 0
    end = start = start_file.stat().st_mtime
    for dirpath, _, files in os.walk(folder):
        for f in files:
            p = Path(dirpath, f)
            end = max(end, p.stat().st_mtime)
            if f == LEDGER:
                n, c = ledger_cpu(p)
                runs, cpu, ledgers = runs + n, cpu + c, ledgers + 1
    source = "ledger"
    if ledgers == 0:
        log = start_file.with_suffix("")
        text = log.read_text() if log.exists() else ""
        times = ELAPSED.findall(text) or ANALYSIS.findall(text)
        if not times:
            raise TimeError(f"{folder}: no simulator ledger and no ngspice elapsed or analysis time in {log.name}")
        runs, cpu, source = len(times), sum(float(t) for t in times), "ngspice log"
    return {"runs": runs, "cpu_s": cpu, "wall_s": end - start, "start": start, "end": end, "source": source}


def bench_runs(root):
    """(stage, bench, point) -> times, for every bench run below a sign-off run's folder."""
    root = Path(root)
    if not root.is_dir():
        raise TimeError(f"{root}: no such folder")
    found = {}
    for s in STARTS:
        for cmd in sorted(root.rglob(s)):
            rel = cmd.parent.relative_to(root).parts
            # a bench run is spec/BENCH/POINT (a planted fault's: faults/NAME/run/spec/BENCH/POINT);
            # signoff's own logs of a fault's patch and run stand above them
            if "spec" in rel and len(rel) - rel[::-1].index("spec") + 1 < len(rel):
                k = len(rel) - 1 - rel[::-1].index("spec")
                key = ("/".join(rel[:k]) or "spec", rel[k + 1], "/".join(rel[k + 2:]))
                found[key] = run_times(cmd.parent)
    if not found:
        raise TimeError(f"{root}: no bench run found (no spec/BENCH/POINT/{STARTS[0]})")
    return found


def table(found, cores):
    """The report: every run, each bench's and stage's sum, and the whole run's CPU over `cores`."""
    rows = ["| stage | bench | point | simulator runs | CPU s | wall s |", "|---|---|---|---|---|---|"]
    for (stage, bench, point), t in sorted(found.items()):
        note = "" if t["source"] == "ledger" else " (ngspice log)"
        rows.append(f"| {stage} | {bench} | {point} | {t['runs']} | {t['cpu_s']:.0f}{note} | {t['wall_s']:.0f} |")
    rows += ["", "| stage | bench | points | CPU s | longest wall s |", "|---|---|---|---|---|"]
    by_bench = {}
    for (stage, bench, _), t in found.items():
        b = by_bench.setdefault((stage, bench), [0, 0.0, 0.0])
        b[0] += 1
        b[1] += t["cpu_s"]
        b[2] = max(b[2], t["wall_s"])
    for (stage, bench), (n, cpu, wall) in sorted(by_bench.items(), key=lambda kv: (kv[0][0], -kv[1][1])):
        rows.append(f"| {stage} | {bench} | {n} | {cpu:.0f} | {wall:.0f} |")
    rows.append("")
    total = 0.0
    for stage in sorted({k[0] for k in found}):
        ts = [t for k, t in found.items() if k[0] == stage]
        cpu = sum(t["cpu_s"] for t in ts)
        total += cpu
        span = max(t["end"] for t in ts) - min(t["start"] for t in ts)
        rows.append(f"{stage}: {len(ts)} bench runs, CPU {cpu:.0f} s ({cpu / 60:.1f} min), "
                    f"span {span:.0f} s from the first start to the last end")
    span = max(t["end"] for t in found.values()) - min(t["start"] for t in found.values())
    rows.append(f"all: CPU {total:.0f} s ({total / 60:.1f} min); over {cores} cores {total / cores:.0f} s "
                f"({total / cores / 60:.1f} min), the floor of the wall time; span {span:.0f} s "
                f"({span / 60:.1f} min)")
    return "\n".join(rows)


BEGIN, END = "<!-- CPU: generated by scripts/cputime.py --readme -->", "<!-- /CPU -->"


def into_readme(readme, text, run):
    """The table between README's markers, under a line naming its run."""
    body = readme.read_text()
    a, b = body.index(BEGIN), body.index(END) + len(END)
    readme.write_text(body[:a] + "\n".join([BEGIN, "", f"From {run}.", "", text, "", END]) + body[b:])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default="build/signoff/quadlock")
    ap.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--readme", metavar="RUN", help="also write the table into README.md, naming RUN")
    a = ap.parse_args(argv)
    try:
        text = table(bench_runs(a.folder), a.cores)
        print(text)
        if a.readme:
            into_readme(Path(__file__).resolve().parents[1] / "README.md", text, a.readme)
    except (TimeError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
