import subprocess

from qlk import common


def dry_run(*args):
    p = subprocess.run(["make", "-n", *args], cwd=common.ROOT, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def test_blocks_runs_the_five_benches_of_daily_use_and_the_reference_path():
    code, out = dry_run("blocks", "CORNER=ff")
    assert code == 0
    for bench in ("ring", "divider", "detector", "comparator", "buffer", "refpath"):
        assert f"scripts/quadlock.py {bench} --corner ff" in out, bench
    assert "buffer --corner ff --ndiv 32" in out


def test_blocks_refuses_a_corner_outside_the_three():
    p = subprocess.run(["make", "blocks", "CORNER=nokit"], cwd=common.ROOT, capture_output=True, text=True)
    code, out = p.returncode, p.stdout + p.stderr
    assert code != 0 and "CORNER is one of: tt ss ff" in out
