import math
from types import SimpleNamespace

import pytest

from qlk import common, comparator

VDD = 0.7


def make_env(tmp_path):
    return SimpleNamespace(vdd=VDD, dir=tmp_path, header=tmp_path / "h", netlist=tmp_path / "c",
                           netlist_text=".subckt cmp_sa vdd vss vctrl vref ck az up\n")


@pytest.mark.parametrize("trip", [0.37, -2.15, 0.0])
def test_offset_bisects_to_the_trip_point(tmp_path, monkeypatch, trip):
    calls = []

    def decide(env, dv_mv, k):
        calls.append(k)
        return 1 if dv_mv > trip else 0

    monkeypatch.setattr(comparator, "decide", decide)
    res = 2 * comparator.SPAN_MV / 2 ** comparator.BISECT
    assert comparator.offset(make_env(tmp_path)) == pytest.approx(trip, abs=res)
    assert len(calls) == comparator.BISECT + 2 and len(set(calls)) == len(calls)


def test_offset_refuses_a_comparator_the_wrong_way_round(tmp_path, monkeypatch):
    monkeypatch.setattr(comparator, "decide", lambda env, dv, k: 1 if dv < 0.5 else 0)
    with pytest.raises(common.SimError, match="right way round"):
        comparator.offset(make_env(tmp_path))


def test_offset_refuses_a_trip_outside_the_span(tmp_path, monkeypatch):
    monkeypatch.setattr(comparator, "decide", lambda env, dv, k: 1 if dv > 12.0 else 0)
    with pytest.raises(common.SimError):
        comparator.offset(make_env(tmp_path))


@pytest.mark.parametrize("log,expect", [
    ("upv = 0.69\no1v = 0.01\no2v = 0.70\n", 1),
    ("upv = 0.01\no1v = 0.70\no2v = 0.02\n", 0),
])
def test_decide_reads_the_latch(tmp_path, monkeypatch, log, expect):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    assert comparator.decide(make_env(tmp_path), 0.5, 3) == expect


@pytest.mark.parametrize("log", [
    "upv = 0.35\no1v = 0.01\no2v = 0.70\n",          # output half way
    "upv = 0.69\no1v = 0.40\no2v = 0.45\n",          # the latch never fell
    "upv = failed\no1v = 0.01\no2v = 0.70\n",
    "o1v = 0.01\no2v = 0.70\n",
])
def test_decide_raises_on_no_clean_decision(tmp_path, monkeypatch, log):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.SimError):
        comparator.decide(make_env(tmp_path), 0.5, 3)


def test_decide_drives_vctrl_above_vref_by_dv(tmp_path, monkeypatch):
    seen = {}

    def fake(text, *a, **k):
        seen["text"] = text
        return "upv = 0.69\no1v = 0.01\no2v = 0.70\n"

    monkeypatch.setattr(common, "run_ngspice", fake)
    comparator.decide(make_env(tmp_path), -1.25, 0)
    assert "vin vctrl 0 {vdd/2 + -1.250000000e-03}" in seen["text"]
    assert "vref vref 0 {vdd/2}" in seen["text"]
    assert "X1 vdd 0 vctrl vref ck az up cmp_sa" in seen["text"]


@pytest.mark.parametrize("kmax,kmin,expect", [(0.05e-3, -0.12e-3, 0.12), (0.12e-3, -0.05e-3, 0.12),
                                              (0.08e-3, 0.02e-3, 0.08)])
def test_kickback_is_the_larger_excursion(tmp_path, monkeypatch, kmax, kmin, expect):
    log = f"kmax = {kmax}\nkmin = {kmin}\niavg = -2.0e-05\nkop = 1e-7\nupv = 0.69\n"
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    kick, power = comparator.kickback_power(make_env(tmp_path))
    assert kick == pytest.approx(expect)
    assert power == pytest.approx(2.0e-5 * VDD * 1e3)


@pytest.mark.parametrize("log", ["kmax = 1e-4\nkmin = -1e-4\niavg = -2e-5\nkop = 0\nupv = 0.1\n",
                                 "kmax = failed\nkmin = -1e-4\niavg = -2e-5\nkop = 0\nupv = 0.69\n"])
def test_kickback_raises_on_a_wrong_decision_or_failed_measure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.SimError):
        comparator.kickback_power(make_env(tmp_path))


@pytest.mark.parametrize("rise,fall", [(45e-12, 60e-12), (60e-12, 45e-12)])
def test_delay_is_the_slower_direction(tmp_path, monkeypatch, rise, fall):
    def fake(text, folder, name, **k):
        d = rise if name == "delay_rise" else fall
        return f"tck = 2.01e-09\ntup = {2.01e-9 + d}\n"

    monkeypatch.setattr(common, "run_ngspice", fake)
    assert comparator.delay(make_env(tmp_path), 0.3) == pytest.approx(60.0)


def test_delay_raises_when_up_never_moves(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: "tck = 2.01e-09\ntup = failed\n")
    with pytest.raises(common.SimError):
        comparator.delay(make_env(tmp_path), 0.3)


def test_main_refuses_a_netlist_without_the_comparator(tmp_path):
    env = make_env(tmp_path)
    env.netlist_text = ".subckt ota vdd vss inp inn en gsel vbias out\n"
    with pytest.raises(common.SimError):
        comparator.main(env, None)


def test_kickback_bench_uses_the_loop_filter(tmp_path, monkeypatch):
    seen = {}

    def fake(text, *a, **k):
        seen["text"] = text
        return "kmax = 1e-4\nkmin = -1e-4\niavg = -2e-5\nkop = 0\nupv = 0.69\n"

    monkeypatch.setattr(common, "run_ngspice", fake)
    comparator.kickback_power(make_env(tmp_path))
    assert "Xf vddl 0 lfin park vref vctrl loop_filter" in seen["text"]
    assert "X1 vdd 0 vctrl vref ck az up cmp_sa" in seen["text"]
    # the drive sits KICK_DRIVE_MV above the filter's rest: 5 mV on 2.8 kohm
    assert f"Idrv 0 lfin {5e-3 / 2.8e3:.6e}" in seen["text"]


def window_means(final, step, tau, window=comparator.GAP_WINDOW * comparator.T, start=32e-9):
    """Means over three successive windows of final + step * exp(-t / tau)."""
    return [final + step * tau / window * math.exp(-(start + k * window) / tau) * (1 - math.exp(-window / tau))
            for k in range(3)]


def gap_log(x, vbn=0.34, o1=0.01, o2=0.69):
    return "".join(f"gap{k} = {v:.9e}\n" for k, v in enumerate(x)) + \
        f"vr = 0.34989\nvm = 0.3504\nvbn = {vbn}\no1min = {o1}\no2min = {o2}\n"


GAP_LOG = gap_log(window_means(0.1167e-3, -80e-6, 70e-9))


@pytest.mark.parametrize("final,step,tau", [(0.1167e-3, -80e-6, 70e-9), (-0.2300e-3, 60e-6, 45e-9),
                                            (0.2300e-3, 120e-6, 105e-9)])
def test_settled_extrapolates_one_pole_to_its_end(final, step, tau):
    window = comparator.GAP_WINDOW * comparator.T
    x = window_means(final, step, tau)
    assert abs(x[2] - final) > 1e-6          # the last window alone is microvolts short
    end, fitted = comparator.settled(*x, window)
    assert end == pytest.approx(final, abs=1e-10)
    assert fitted == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("x", [
    (100e-6, 110e-6, 125e-6),            # growing steps: no settle
    (100e-6, 110e-6, 105e-6),            # steps change sign: ringing, not one pole
    (100e-6, 100e-6, 101e-6),            # no first step
    window_means(0.1e-3, -80e-6, 5e-9),  # a 5 ns pole: the fast modes, not VREF's
    window_means(0.1e-3, -80e-6, 400e-9),
])
def test_settled_refuses_what_is_not_vrefs_pole(x):
    with pytest.raises(common.SimError):
        comparator.settled(*x, comparator.GAP_WINDOW * comparator.T)


@pytest.mark.parametrize("final", [0.1167e-3, -0.1167e-3, 0.0])
def test_vref_gap_is_the_settled_vctrl_minus_vref(tmp_path, monkeypatch, final):
    log = gap_log(window_means(final, -80e-6, 70e-9))
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    assert comparator.vref_gap(make_env(tmp_path)) == pytest.approx(final * 1e3, abs=1e-7)


def test_vref_gap_deck_clocks_the_comparator_on_the_filters_reference(tmp_path, monkeypatch):
    seen = {}

    def fake(text, *a, **k):
        seen["text"] = text
        return GAP_LOG

    monkeypatch.setattr(common, "run_ngspice", fake)
    comparator.vref_gap(make_env(tmp_path))
    text = seen["text"]
    assert "Xf vdd 0 lfin park vref vctrl loop_filter" in text
    assert "X1 vdd 0 vctrl vref ck az up cmp_sa" in text
    assert "ven en 0 0" in text and "vpark park 0 0" in text
    assert f"vck ck 0 PULSE(0 {{vdd}} {comparator.T_CK_RISE}" in text
    # three successive windows of whole periods after the settling cycles, and the run ends with the last
    T, W = comparator.T, comparator.GAP_WINDOW
    for k in range(3):
        t0 = comparator.T_CK_RISE + (comparator.GAP_SETTLE + k * W) * T
        assert f"gap{k} AVG par('v(vctrl)-v(vref)') FROM={t0:.6e} TO={t0 + W * T:.6e}" in text
    t1 = comparator.T_CK_RISE + (comparator.GAP_SETTLE + 3 * W) * T
    assert f".tran {2 * comparator.STEP} {t1:.6e} 0" in text


@pytest.mark.parametrize("log", [
    GAP_LOG.replace("gap0 = ", "gap0 = failed\nx = "),
    GAP_LOG.replace("vr = 0.34989\n", ""),
    "".join(l + "\n" for l in GAP_LOG.splitlines() if not l.startswith("gap2")),
    gap_log(window_means(0.1e-3, -80e-6, 70e-9), o1=0.5),     # the comparator never decided
    gap_log(window_means(0.1e-3, -80e-6, 70e-9), vbn=0.02),   # the bias never started
    gap_log((100e-6, 110e-6, 105e-6)),                         # not one exponential
    "garbled output\n",
])
def test_vref_gap_raises_on_a_failed_or_unclocked_run(tmp_path, monkeypatch, log):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.SimError):
        comparator.vref_gap(make_env(tmp_path))


def fake_parts(monkeypatch):
    """The bench's four parts as stand-ins that record their calls, in order."""
    ran = []
    monkeypatch.setattr(comparator, "offset", lambda env: ran.append("offset") or 0.25)
    monkeypatch.setattr(comparator, "delay", lambda env, off: ran.append("delay") or 40.0)
    monkeypatch.setattr(comparator, "kickback_power", lambda env: ran.append("kick") or (0.01, 0.012))
    monkeypatch.setattr(comparator, "vref_gap", lambda env: ran.append("gap") or 0.12)
    return ran


@pytest.mark.parametrize("corner,temp,own,gap", [("tt", 25.0, True, False), ("tt", 0.0, False, True),
                                                 ("tt", 100.0, False, True), ("ss", 100.0, True, True),
                                                 ("ff", 0.0, True, True), ("x_cross", 25.0, True, True)])
def test_main_runs_what_its_temperature_judges(tmp_path, monkeypatch, capsys, corner, temp, own, gap):
    env = make_env(tmp_path)
    env.corner, env.temp = corner, temp
    ran = fake_parts(monkeypatch)
    assert comparator.main(env, None) == 0
    out = common.parse_meas(capsys.readouterr().out)
    assert ("cmp_offset_mv" in out) == own and ("cmp_kickback_mv" in out) == own
    assert ("vref_gap_mv" in out) == gap
    assert ran == ["offset", "delay", "kick"] * own + ["gap"] * gap
    if own:
        assert (out["cmp_offset_mv"], out["cmp_kickback_mv"], out["cmp_delay_ps"]) == (0.25, 0.01, 40.0)
    if gap:
        assert out["vref_gap_mv"] == 0.12


@pytest.mark.parametrize("corner,temp,folder,own,gap", [("ss", 100.0, "ss", True, False),
                                                        ("ss", 100.0, "ss_temp_100", False, True),
                                                        ("ff", 0.0, "ff", True, False),
                                                        ("ff", 0.0, "ff_temp_0", False, True),
                                                        ("ff", 100.0, "ff_temp_100", False, True),
                                                        ("ff", 0.0, "ff_temp_100", True, True)])
def test_main_runs_what_its_signoff_point_judges(tmp_path, monkeypatch, capsys, corner, temp, folder, own, gap):
    env = make_env(tmp_path)
    env.corner, env.temp, env.dir = corner, temp, tmp_path / folder
    env.dir.mkdir()
    ran = fake_parts(monkeypatch)
    assert comparator.main(env, None) == 0
    out = common.parse_meas(capsys.readouterr().out)
    assert ("cmp_offset_mv" in out) == own and ("vref_gap_mv" in out) == gap
    assert ran == ["offset", "delay", "kick"] * own + ["gap"] * gap


def test_main_prints_nothing_when_the_gap_run_fails(tmp_path, monkeypatch, capsys):
    env = make_env(tmp_path)
    env.corner, env.temp = "ss", 100.0
    monkeypatch.setattr(comparator, "offset", lambda env: 0.25)
    monkeypatch.setattr(comparator, "delay", lambda env, off: 40.0)
    monkeypatch.setattr(comparator, "kickback_power", lambda env: (0.01, 0.012))

    def fails(env):
        raise common.SimError("vref_gap stopped")

    monkeypatch.setattr(comparator, "vref_gap", fails)
    with pytest.raises(common.SimError):
        comparator.main(env, None)
    assert capsys.readouterr().out == ""
