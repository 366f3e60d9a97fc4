import re
import subprocess

import pytest

from qlk import common, loop

CASES = common.ROOT / "tests" / "cases"


@pytest.mark.parametrize("phase, zero", [(180.0, 2e-9), (0.0, 4e-9), (270.0, 5e-9), (90.0, 3e-9)])
def test_check_run_reset_and_stop_from_the_reference_phase(phase, zero):
    # the first rising zero crossing half a cycle in or later; reset a quarter cycle before it
    t_rst, tstop = loop.check_timing(phase)
    assert t_rst == pytest.approx(zero - 1e-9, abs=1e-15)
    assert tstop == pytest.approx(zero + (loop.CHECK_BIAS_CYCLES + loop.CHECK_CYCLES + 3.5) * 4e-9, abs=1e-15)
    # the release's edge is the eighth after the reset, within an eighth of a cycle of a
    # crossing: the record holds 12.5 cycles after it and more
    release_edge = zero + loop.CHECK_BIAS_CYCLES * 4e-9 + 0.5e-9
    assert tstop - release_edge >= 12.5 * 4e-9 + 0.5e-9


def test_check_run_is_shorter_than_the_settling_runs_start():
    t_rst, tstop = loop.check_timing()
    assert (t_rst, tstop) == (pytest.approx(1e-9), pytest.approx(72e-9))
    # before: reset to 10 ns, release on the ninth edge (44 ns), 102 ns in all; now on the
    # fifth edge from 2 ns (18 ns)
    before_rst, before_stop = loop.timing(loop.CHECK_CYCLES + 3)
    assert before_rst == pytest.approx(10e-9) and before_stop == pytest.approx(102e-9)
    assert (before_rst + (loop.BIAS_CYCLES + 0.5) * 4e-9) - (2e-9 + loop.CHECK_BIAS_CYCLES * 4e-9) == \
        pytest.approx(26e-9)


def test_check_deck_starts_the_reference_at_its_phase(monkeypatch):
    env = type("Env", (), {"vdd": 0.7, "header": "h.spice", "netlist": "c.spice"})()
    monkeypatch.setattr(loop, "presets", lambda env, behav: ["v(xpll.vbn)=0.34"])
    assert "Vrf rfs 0 sin(0 0.6325 250meg 0 0 180)" in loop.deck(env, False, 28, [], 90e-9, phase_deg=180.0)
    assert "Vrf rfs 0 sin(0 0.6325 250meg 0 0 0)" in loop.deck(env, False, 28, [], 90e-9)


def test_check_run_deck_and_logic(monkeypatch, tmp_path):
    # the check run's deck: the reference from 180 deg, minbreak 0.1 fs (its release on whole
    # picoseconds), the step ceiling of the transistor deck, and the logic's early writes
    env = type("Env", (), {"vdd": 0.7, "header": "h.spice", "netlist": "c.spice", "ndiv": 28,
                           "corner": "ff"})()
    seen = {}
    monkeypatch.setattr(loop, "presets", lambda env, behav: ["v(xpll.vbn)=0.34"])
    monkeypatch.setattr(loop, "logic_lines", lambda folder, vdd, t_rst, **params: seen.update(params, t_rst=t_rst) or [])

    def stop(text, folder, name, tstop=None):
        seen.update(text=text, tstop=tstop)
        raise common.SimError("stopped here")

    monkeypatch.setattr(common, "run_ngspice", stop)
    res = {"fine_mean": 168.6, "window_level": [8, 8], "phase_error_ps": 4.0, "phase_error_rise_ps": 4.0,
           "dv_mean": 0.0}
    with pytest.raises(common.SimError, match="stopped here"):
        loop.check(env, tmp_path, 13, res, 0.97e9)
    lines = seen["text"].splitlines()
    assert ".option method=trap minbreak=1e-16" in lines
    assert ".tran 2e-12 7.2000e-08 0 2e-12 uic" in lines
    assert "Vrf rfs 0 sin(0 0.6325 250meg 0 0 180)" in lines
    assert seen["tstop"] == pytest.approx(72e-9) and seen["t_rst"] == pytest.approx(1e-9)
    assert (seen["EARLY"], seen["BIAS_CYCLES"], seen["FINE"], seen["LEVEL"], seen["COARSE"]) == (1, 4, 169, 8, 13)
    # the settling run's and the whole run's deck keep their options
    assert ".option method=trap" in loop.deck(env, False, 28, [], 90e-9).splitlines()


def run_override_tb(tmp_path, bias, early):
    from qlk import cosim, rtl
    vvp = tmp_path / f"tb{bias}_{early}.vvp"
    src = [str(cosim.RTL_DIR / f) for f in rtl.RTL] + [str(cosim.WRAPPER), str(CASES / "cosim_override_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "cosim_override_tb",
                    f"-Pcosim_override_tb.BIAS={bias}", f"-Pcosim_override_tb.EARLY={early}"] + src,
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True).stdout
    m = re.search(r"edges = (\d+) t = (\d+) f = (\d+) level = (\d+) gsel = (\d+) wait = (\d+) "
                  r"writes = (\d+) (\d+) addr = (\d+)", out)
    assert m, out
    return [int(x) for x in m.groups()]


def test_override_lands_in_the_check_runs_bias_settle(tmp_path):
    # the preset codes, level, wait and channel at the release, on edge CHECK_BIAS_CYCLES + 1;
    # the control word on the first edge, the last write (the wait) on the release's edge
    edges, t, f, level, gsel, wait, first, last, addr = run_override_tb(tmp_path, loop.CHECK_BIAS_CYCLES, 1)
    assert (edges, t, f, level, gsel, wait) == (loop.CHECK_BIAS_CYCLES + 1, 31, 150, 4, 0, 2)
    assert (first, last, addr) == (1, 5, 0)
    assert last <= loop.CHECK_BIAS_CYCLES + 1
    # one cycle fewer: the codes are not all in place at the load
    edges, t, f, level, gsel, wait, first, last, addr = run_override_tb(tmp_path, loop.CHECK_BIAS_CYCLES - 1, 1)
    assert (t, f, level) != (31, 150, 4)


def test_settling_runs_writes_are_as_before(tmp_path):
    # the coarse band first on the second edge, the control word last on the sixth: a bias
    # settle of 7 takes them, one of 6 leaves it before the last and searches
    assert run_override_tb(tmp_path, 7, 0) == [8, 31, 150, 4, 0, 2, 2, 6, 2]
    edges, t, f, level, gsel, wait, first, last, addr = run_override_tb(tmp_path, 6, 0)
    assert (t, f, level) != (31, 150, 4)
