import os
import sys
import time

import pytest

import cputime
from qlk import common


def _run(root, bench, point, ledger_lines, start, end, deck=False):
    folder = root / "spec" / bench / point
    (folder / "sub").mkdir(parents=True)
    cmd = folder / ("run.log.cmd" if deck else "command.log.cmd")
    cmd.write_text("cd . && python3 scripts/quadlock.py x\n")
    log = folder / ("run.log" if deck else "command.log")
    log.write_text("figure = 1\n")
    if ledger_lines is not None:
        (folder / "sub" / cputime.LEDGER).write_text("".join(line + "\n" for line in ledger_lines))
        os.utime(folder / "sub" / cputime.LEDGER, (end - 1, end - 1))
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))
    return folder


def test_sums_each_runs_ledgers_and_times_it_from_its_command_line(tmp_path):
    t0 = 1.7e9
    _run(tmp_path, "loop", "tt_ndiv_32", ["ngspice\tloop\t100.0\t2.0\t110.0", "ngspice\tsweep\t30.5\t0.5\t31.0"],
         t0, t0 + 400)
    _run(tmp_path, "ring", "ss", ["ngspice\tband\t10.0\t0.0\t11.0"], t0 + 10, t0 + 60)
    found = cputime.bench_runs(tmp_path)
    loop = found[("spec", "loop", "tt_ndiv_32")]
    assert loop["runs"] == 2 and loop["cpu_s"] == pytest.approx(133.0) and loop["wall_s"] == pytest.approx(400)
    ring = found[("spec", "ring", "ss")]
    assert ring["cpu_s"] == pytest.approx(10.0) and ring["wall_s"] == pytest.approx(50)
    text = cputime.table(found, cores=8)
    assert "CPU 143 s" in text and "over 8 cores 18 s" in text and "span 400 s" in text
    # the benches' sums come largest first, whichever was found first
    lines = text.splitlines()
    assert lines.index("| spec | loop | 1 | 133 | 400 |") < lines.index("| spec | ring | 1 | 10 | 50 |")


def test_the_larger_bench_comes_first_in_either_order(tmp_path):
    t0 = 1.7e9
    _run(tmp_path, "aaa", "tt", ["ngspice\tx\t5.0\t0.0\t5.0"], t0, t0 + 10)
    _run(tmp_path, "zzz", "tt", ["ngspice\tx\t50.0\t0.0\t50.0"], t0, t0 + 60)
    lines = cputime.table(cputime.bench_runs(tmp_path), 8).splitlines()
    assert lines.index("| spec | zzz | 1 | 50 | 60 |") < lines.index("| spec | aaa | 1 | 5 | 10 |")


def test_a_plain_deck_is_timed_from_its_ngspice_log(tmp_path):
    t0 = 1.7e9
    folder = _run(tmp_path, "bias_start", "tt", None, t0, t0 + 5, deck=True)
    (folder / "run.log").write_text("Total analysis time (seconds) = 2.5\nTotal elapsed time (seconds) = 2.75 \n")
    os.utime(folder / "run.log", (t0 + 5, t0 + 5))
    t = cputime.bench_runs(tmp_path)[("spec", "bias_start", "tt")]
    assert t["cpu_s"] == pytest.approx(2.75) and t["source"] == "ngspice log"


def test_a_plain_deck_with_only_its_analysis_time(tmp_path):
    folder = _run(tmp_path, "bias_start", "ff", None, 1.7e9, 1.7e9 + 60, deck=True)
    (folder / "run.log").write_text("Total analysis time (seconds) = 50.5\n")
    t = cputime.bench_runs(tmp_path)[("spec", "bias_start", "ff")]
    assert t["cpu_s"] == pytest.approx(50.5) and t["runs"] == 1


def test_a_garbled_ledger_line_fails(tmp_path):
    _run(tmp_path, "ring", "tt", ["ngspice\tband\tten\t0.0\t11.0"], 1.7e9, 1.7e9 + 1)
    with pytest.raises(cputime.TimeError, match="not a ledger line"):
        cputime.bench_runs(tmp_path)


def test_a_run_with_no_time_record_fails(tmp_path):
    _run(tmp_path, "ring", "tt", None, 1.7e9, 1.7e9 + 1)
    with pytest.raises(cputime.TimeError, match="no simulator ledger"):
        cputime.bench_runs(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1


def test_a_missing_folder_fails(tmp_path):
    assert cputime.main([str(tmp_path / "none")]) == 1
    with pytest.raises(cputime.TimeError, match="no bench run"):
        cputime.bench_runs(tmp_path)


def test_run_process_records_the_process_own_cpu_not_its_wall(tmp_path):
    busy = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.4: pass\n"
    p = common.run_process([sys.executable, "-c", busy], cwd=tmp_path, name="busy")
    assert p.returncode == 0
    p = common.run_process([sys.executable, "-c", "import time; time.sleep(0.4); print('done')"], cwd=tmp_path,
                           name="idle")
    assert p.stdout.strip() == "done"
    lines = (tmp_path / common.LEDGER).read_text().splitlines()
    assert [line.split("\t")[1] for line in lines] == ["busy", "idle"]
    busy_user = float(lines[0].split("\t")[2]) + float(lines[0].split("\t")[3])
    idle_cpu = float(lines[1].split("\t")[2]) + float(lines[1].split("\t")[3])
    assert 0.3 < busy_user < 0.8
    assert idle_cpu < 0.15 and float(lines[1].split("\t")[4]) >= 0.4
    assert cputime.ledger_cpu(tmp_path / common.LEDGER)[0] == 2


def test_run_process_gives_the_exit_code_and_stops_at_its_limit(tmp_path):
    p = common.run_process([sys.executable, "-c", "import sys; sys.exit(3)"], cwd=tmp_path)
    assert p.returncode == 3
    t = time.time()
    with pytest.raises(common.subprocess.TimeoutExpired):
        common.run_process([sys.executable, "-c", "import time; time.sleep(30)"], cwd=tmp_path, timeout=0.5)
    assert time.time() - t < 10
