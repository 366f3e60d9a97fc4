#!/usr/bin/env python3
"""Wire-load study: every block bench and the closed loop at tt with each local net's wire load
at its estimate (cwire 0.15 fF) and doubled (0.3 fF), and every row's margin at both side by side.

On ASAP7 no analog block is drawn, so this stands in for the layout's parasitics (the
architecture, section 7).  Each bench runs under `signoff sim` at one load in a folder of its own
under build/wires2x/; the figures are read from that run's spec/values.csv.
"""
import argparse
import csv
import itertools
import math
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/quadlock.toml"
CORNER = "tt"
LOADS = {"0.15": None, "0.3": "0.3e-15"}   # fF: the corner's own cwire, then doubled
SKIPPED = {"model": "the real-number model's rows, not a wired circuit's"}
FIRST = ("loop", "mismatch", "buffer", "ring")   # longest first, so two at a time end together


class StudyError(RuntimeError):
    """A run or a figure the table needs is missing: the study fails."""


def load_config(path):
    """The configuration with its includes: (rows, benches), each a list of dicts."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StudyError(f"cannot read {path}: {e}") from None
    rows, benches = [], []
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        r, b = load_config(ROOT / inc)   # paths are the project root's, as signoff reads them
        rows += r
        benches += b
    return rows + data.get("spec", []), benches + data.get("bench", [])


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def corner_benches(benches):
    """Every bench that a transistor corner bears on."""
    return [b["name"] for b in benches if "no_corners" not in b]


def number(text):
    """A condition's value as signoff prints it (0.3e-15 -> 3e-16), so points compare equal."""
    try:
        return f"{float(text):.6g}"
    except (TypeError, ValueError):
        return str(text)


def points(row, extra=None):
    """The conditions a row runs at, each a frozenset of (name, value): its `at` with `extra` over it."""
    at = dict(row.get("at", {}), **(extra or {}))
    names = sorted(at)
    lists = [v if isinstance(v, list) else [v] for v in (at[n] for n in names)]
    return [frozenset(zip(names, map(number, combo))) for combo in itertools.product(*lists)]


def parse_where(where):
    """'tt temp=0 cwire=3e-16' -> ('tt', frozenset({('temp', '0'), ('cwire', '3e-16')}))."""
    words = where.split()
    if not words or any("=" in w for w in words[:1]) or any(w.count("=") != 1 for w in words[1:]):
        raise StudyError(f"unparsed condition '{where}' in values.csv")
    return words[0], frozenset((k, number(v)) for k, v in (w.split("=") for w in words[1:]))


def read_values(path):
    """values.csv of one `signoff sim` run: {(row, point): value}."""
    path = Path(path)
    if not path.exists():
        raise StudyError(f"no {path}: the run left no figures")
    out = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path} has no header row,where,value")
        for line, rec in enumerate(reader, start=2):
            if rec["value"] in ("", None):
                continue
            try:
                value = float(rec["value"])
            except ValueError:
                raise StudyError(f"{path}:{line}: value '{rec['value']}' is not a number") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}:{line}: value {rec['value']} is not finite")
            _, point = parse_where(rec["where"])
            out[(rec["row"], point)] = value
    return out


def margin(row, value):
    """Distance to the nearer limit in the row's unit; negative outside."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise StudyError(f"row {row['name']} has neither min nor max")
    return min(sides)


def flag(nominal, doubled, stretch=False):
    """Where a margin turns negative: the words of the table's last column."""
    if doubled < 0 <= nominal:
        words = "NEGATIVE at 0.3 fF"
    elif doubled < 0 and nominal < 0:
        words = "negative at both"
    elif nominal < 0 <= doubled:
        words = "negative at 0.15 fF only"
    else:
        words = ""
    return f"{words} (stretch)" if words and stretch else words


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f"≥ {lo:g}" if lo is not None else f"≤ {hi:g}"


def fmt(x):
    return "missing" if x is None else f"{x:.5g}"


def point_text(point):
    return " ".join(f"{k}={v}" for k, v in sorted(point)) or "-"


def compare(rows, benches, values, loads=LOADS):
    """Table lines (dicts) for every row of `benches`, and the figures that are missing as
    {(bench, load): [row and condition, ...]}.

    values: {load: {(row, point): value}} with each load's own cwire in its points.
    """
    lines, missing = [], {}
    for row in rows:
        if bench_of(row) not in benches:
            continue
        for point in points(row):
            got = {}
            for load, at in loads.items():
                key = (row["name"], point | ({("cwire", number(at))} if at else frozenset()))
                got[load] = values.get(load, {}).get(key)
                if got[load] is None:
                    missing.setdefault((bench_of(row), load), []).append(row["name"] + (f" {point_text(point)}" if point else ""))
            nominal, doubled = (got[k] for k in loads)
            m = [None if v is None else margin(row, v) for v in (nominal, doubled)]
            lines.append({"row": row["name"], "where": point_text(point), "limit": limit_text(row),
                          "unit": row.get("unit", ""), "value": (nominal, doubled), "margin": m,
                          "flag": flag(*m, row.get("stretch", False)) if None not in m else "missing"})
    return lines, missing


def table(lines):
    out = ["| row | at | limit | unit | value 0.15 fF | margin 0.15 fF | value 0.3 fF | margin 0.3 fF | flag |",
           "|---|---|---|---|---|---|---|---|---|"]
    for x in lines:
        out.append(f"| {x['row']} | {x['where']} | {x['limit']} | {x['unit']} | {fmt(x['value'][0])} | "
                   f"{fmt(x['margin'][0])} | {fmt(x['value'][1])} | {fmt(x['margin'][1])} | {x['flag']} |")
    return out


def why(log):
    """signoff's own words on a run that gave no value, from its log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return ""
    said = [line for line in text.splitlines() if "not measured" in line or "runs failed" in line]
    return said[0].strip() if said else ""


def revision():
    """The commit the study ran on, and whether the tree held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def folder(out, bench, load):
    return Path(out) / f"{bench}_cwire_{load.replace('.', 'p')}"


def run_one(config, bench, load, out, signoff, points=1):
    """One `signoff sim` of one bench at tt and one load, `points` of its conditions at once (the
    loop's and the buffer's two N); its log beside its run folder."""
    run = folder(out, bench, load)
    cmd = [signoff, "sim", str(config), bench, "--corner", CORNER, "-j", str(points), "--out", str(run)]
    if LOADS[load]:
        cmd += ["--at", f"cwire={LOADS[load]}"]
    log = run.with_suffix(".log")
    print(f"running: {' '.join(cmd[1:])}", file=sys.stderr, flush=True)
    with open(log, "w") as fh:
        p = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT, text=True)
    # 1 is also a missed row: the figures decide; above 1 signoff could not run at all
    if p.returncode not in (0, 1):
        said = log.read_text(errors="replace").strip().splitlines()
        return None, log, f"signoff exited {p.returncode}" + (f": {said[-1]}" if said else "")
    return run / "spec" / "values.csv", log, None


def main(argv=None):
    ap = argparse.ArgumentParser(description="Margins at tt with each local net's wire load at 0.15 fF and at 0.3 fF.")
    ap.add_argument("--bench", action="append", default=[],
                    help="only these benches (repeat, or commas between); default: every block bench and the loop")
    ap.add_argument("--jobs", type=int, default=1, help="benches at once (one ngspice thread each; the loop uses two)")
    ap.add_argument("--points", type=int, default=1,
                    help="a bench's conditions at once (the loop's two N: its longest run halves)")
    ap.add_argument("--out", default="build/wires2x", help="run folders and table.md")
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--tabulate", action="store_true", help="run nothing: tabulate the run folders already in --out")
    a = ap.parse_args(argv)
    if a.jobs < 1 or a.points < 1:
        ap.error("--jobs and --points are 1 or more")
    config = Path(a.config) if Path(a.config).is_absolute() else ROOT / a.config
    out = Path(a.out) if Path(a.out).is_absolute() else ROOT / a.out
    try:
        rows, benches = load_config(config)
        known = corner_benches(benches)
        chosen = [b for arg in a.bench for b in arg.split(",") if b] or [b for b in known if b not in SKIPPED]
        unknown = [b for b in chosen if b not in known]
        if unknown:
            ap.error(f"no bench with corners named {', '.join(unknown)}; they are: {', '.join(known)}")
        chosen = sorted(dict.fromkeys(chosen), key=lambda b: (FIRST.index(b) if b in FIRST else len(FIRST), b))
        out.mkdir(parents=True, exist_ok=True)
        jobs = [(b, load) for b in chosen for load in LOADS]
        if a.tabulate:
            found = {(b, load): (folder(out, b, load) / "spec" / "values.csv", folder(out, b, load).with_suffix(".log"), None)
                     for b, load in jobs}
        else:
            signoff = shutil.which("signoff")
            if signoff is None:
                raise StudyError("the sign-off command 'signoff' is not on PATH")
            with ThreadPoolExecutor(max_workers=a.jobs) as pool:
                futures = {job: pool.submit(run_one, config, *job, out, signoff, a.points) for job in jobs}
                found = {job: f.result() for job, f in futures.items()}
        values, failed = {load: {} for load in LOADS}, []
        for (b, load), (csv_path, log, problem) in found.items():
            try:
                if problem:
                    raise StudyError(problem)
                values[load].update(read_values(csv_path))
            except StudyError as e:
                failed.append(f"{b} at cwire {load} fF: {e}; see {log}")
        lines, missing = compare(rows, set(chosen), values)
    except StudyError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    text = [f"Wire-load study at {CORNER} on {revision()}: `python3 scripts/wires2x.py"
            + "".join(f" --bench {b}" for b in a.bench) + "` (benches: " + ", ".join(chosen) + "). "
            "A margin is the distance to the nearer limit in the row's unit, negative outside.", ""]
    text += table(lines)
    (out / "table.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    for f in failed:
        print(f"error: {f}", file=sys.stderr)
    for (b, load), names in missing.items():
        log = found.get((b, load), (None, None, None))[1]
        print(f"error: {b} at cwire {load} fF gave no figure for {', '.join(names)}"
              + (f"; see {log}" if log else "") + (f"\n  {why(log)}" if log and why(log) else ""), file=sys.stderr)
    turned = [x for x in lines if x["flag"].startswith("NEGATIVE")]
    for x in turned:
        print(f"note: {x['row']} {x['where']}: margin {fmt(x['margin'][0])} -> {fmt(x['margin'][1])} {x['unit']}",
              file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
