import os
import sys
from pathlib import Path

import pytest

import wires2x

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/wires2x.toml"
OWNER = {"kvco": "ring", "locked": "loop", "spur": "loop", "offset": "comparator", "kickback": "comparator"}

# stands in for `signoff sim`: copies the case's values of the bench it is asked for
FAKE = '''#!{python}
import os, sys
from pathlib import Path
args = sys.argv[1:]
with open({calls!r}, "a") as fh:
    fh.write(" ".join(args) + "\\n")
bench, out = args[2], Path(args[args.index("--out") + 1])
load = "0p3" if "--at" in args else "0p15"
if os.environ.get("FAKE_RC"):
    sys.exit(int(os.environ["FAKE_RC"]))
if os.environ.get("FAKE_FAIL") == bench:
    sys.exit(1)
owner = {owner!r}
lines = Path({cases!r}, f"wires2x_values_{{load}}.csv").read_text().splitlines()
keep = [lines[0]] + [l for l in lines[1:] if owner[l.split(",")[0]] == bench]
(out / "spec").mkdir(parents=True, exist_ok=True)
(out / "spec" / "values.csv").write_text("\\n".join(keep) + "\\n")
'''


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    calls = tmp_path / "calls.txt"
    script = bin_dir / "signoff"
    script.write_text(FAKE.format(python=sys.executable, calls=str(calls), owner=OWNER, cases=str(CASES)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_FAIL", raising=False)
    monkeypatch.delenv("FAKE_RC", raising=False)
    return calls


def row(lo=None, hi=None):
    return {"name": "r", "figure": "b.f", "min": lo, "max": hi}


def test_margin_max_min_and_both_sides_in_either_order():
    assert wires2x.margin(row(hi=0.2), 0.05) == pytest.approx(0.15)
    assert wires2x.margin(row(hi=-45), -40) == pytest.approx(-5)
    assert wires2x.margin(row(lo=2.6), 2.4) == pytest.approx(-0.2)
    assert wires2x.margin(row(lo=0.8, hi=1.25), 1.2) == pytest.approx(0.05)
    assert wires2x.margin(row(lo=0.8, hi=1.25), 0.85) == pytest.approx(0.05)
    assert wires2x.margin(row(lo=0.8, hi=1.25), 0.81) == pytest.approx(0.01)
    assert wires2x.margin(row(lo=0.8, hi=1.25), 1.24) == pytest.approx(0.01)
    with pytest.raises(wires2x.StudyError):
        wires2x.margin(row(), 1.0)


def test_flag_only_where_a_margin_turns_or_stays_negative():
    assert wires2x.flag(0.1, -0.1) == "NEGATIVE at 0.3 fF"
    assert wires2x.flag(-0.1, 0.1) == "negative at 0.15 fF only"
    assert wires2x.flag(-0.1, -0.2) == "negative at both"
    assert wires2x.flag(0.0, 0.3) == ""
    assert wires2x.flag(0.2, -1, stretch=True) == "NEGATIVE at 0.3 fF (stretch)"


def test_where_of_the_doubled_run_matches_the_rows_conditions():
    corner, point = wires2x.parse_where("tt temp=0 cwire=3e-16")
    assert corner == "tt"
    kvco = {"name": "kvco", "figure": "ring.k", "at": {"temp": [0, 100]}}
    assert point == wires2x.points(kvco, {"cwire": "0.3e-15"})[0]
    assert wires2x.points(kvco) == [frozenset({("temp", "0")}), frozenset({("temp", "100")})]
    with pytest.raises(wires2x.StudyError):
        wires2x.parse_where("temp=0 tt")


def test_study_known_table(fake_signoff, tmp_path, capsys):
    out = tmp_path / "study"
    assert wires2x.main(["--config", CONFIG, "--out", str(out)]) == 0
    text = (out / "table.md").read_text()
    assert text.strip() in capsys.readouterr().out
    lines = {tuple(c.strip() for c in line.strip("|").split("|")[:2]): [c.strip() for c in line.strip("|").split("|")]
             for line in text.splitlines() if line.startswith("| ")}
    assert lines[("kvco", "temp=0")][4:9] == ["1", "0.2", "1.2", "0.05", ""]
    assert lines[("kvco", "temp=100")][4:9] == ["0.85", "0.05", "0.78", "-0.02", "NEGATIVE at 0.3 fF"]
    assert lines[("locked", "ndiv=32")][5:9] == ["0", "0", "-1", "NEGATIVE at 0.3 fF"]
    assert lines[("locked", "ndiv=28")][8] == ""
    assert lines[("spur", "ndiv=32")][5:9] == ["5", "-40", "-5", "NEGATIVE at 0.3 fF (stretch)"]
    assert lines[("offset", "-")][5:9] == ["0.6", "0.7", "0.3", ""]
    assert lines[("kickback", "-")][5:9] == ["-0.05", "0.19", "0.01", "negative at 0.15 fF only"]
    assert not any(k[0] == "jitter" for k in lines), "the model bench is left out by default"
    calls = fake_signoff.read_text().splitlines()
    assert len(calls) == 6
    for c in calls:
        assert c.startswith(f"sim {wires2x.ROOT / CONFIG} ") and " --corner tt -j 1 --out " in c
    assert sum(c.endswith("--at cwire=0.3e-15") for c in calls) == 3
    assert calls[0].split()[2] == "loop", "the loop goes first"


def test_two_at_a_time_and_one_bench(fake_signoff, tmp_path):
    out = tmp_path / "study"
    assert wires2x.main(["--config", CONFIG, "--out", str(out), "--jobs", "2", "--bench", "comparator"]) == 0
    text = (out / "table.md").read_text()
    assert "| offset |" in text and "| kvco |" not in text
    assert len(fake_signoff.read_text().splitlines()) == 2
    assert wires2x.main(["--config", CONFIG, "--out", str(out), "--tabulate", "--bench", "comparator"]) == 0
    assert (out / "table.md").read_text() == text


def test_a_failed_run_fails_the_study(fake_signoff, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_FAIL", "comparator")
    assert wires2x.main(["--config", CONFIG, "--out", str(tmp_path / "s")]) == 1
    err = capsys.readouterr().err
    assert "comparator at cwire 0.15 fF" in err and "no figure for offset, kickback" in err
    assert "| offset | - | -1 to 1 | mV | missing |" in (tmp_path / "s" / "table.md").read_text()


def test_signoff_that_cannot_run_fails(fake_signoff, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_RC", "2")
    assert wires2x.main(["--config", CONFIG, "--out", str(tmp_path / "s"), "--bench", "ring,comparator"]) == 1
    assert "| kickback | - | ≤ 0.2 | mV | missing |" in (tmp_path / "s" / "table.md").read_text()


def test_a_missing_or_garbled_figure_fails(tmp_path):
    with pytest.raises(wires2x.StudyError):
        wires2x.read_values(tmp_path / "none.csv")
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nkvco,tt temp=0,1.O,GHz/V,schematic\n")
    with pytest.raises(wires2x.StudyError):
        wires2x.read_values(bad)
    bad.write_text("kvco,tt temp=0,1.0\n")
    with pytest.raises(wires2x.StudyError):
        wires2x.read_values(bad)
    bad.write_text("row,where,value,unit,netlist\nkvco,tt temp=0,nan,GHz/V,schematic\n")
    with pytest.raises(wires2x.StudyError):
        wires2x.read_values(bad)
    rows, _ = wires2x.load_config(wires2x.ROOT / CONFIG)
    lines, missing = wires2x.compare(rows, {"ring"}, {"0.15": {}, "0.3": {}})
    assert len(lines) == 2 and lines[0]["flag"] == "missing"
    assert missing == {("ring", "0.15"): ["kvco temp=0", "kvco temp=100"], ("ring", "0.3"): ["kvco temp=0", "kvco temp=100"]}


def test_unknown_bench_and_unreadable_config(fake_signoff, tmp_path):
    with pytest.raises(SystemExit):
        wires2x.main(["--config", CONFIG, "--out", str(tmp_path), "--bench", "rtl"])
    assert wires2x.main(["--config", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert not fake_signoff.exists()
