import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from qlk import common, comparator

VDD = 0.7


def make_env(tmp_path):
    return SimpleNamespace(vdd=VDD, dir=tmp_path, header=tmp_path / "h", netlist=tmp_path / "c",
                           netlist_text=".subckt cmp_sa vdd vss inp inn ck az up\n")


def servo_log(thr=0.2e-3, vmax=0.3e-3, vmin=0.1e-3, upmax=0.69, upmin=0.01, kmax=4e-6, kmin=-5e-6,
              kavg=1e-7, iavg=-1.8e-5):
    return (f"thr = {thr}\nvdmax = {vmax}\nvdmin = {vmin}\nupmax = {upmax}\nupmin = {upmin}\n"
            f"kmax = {kmax}\nkmin = {kmin}\nkavg = {kavg}\niavg = {iavg}\n")


@pytest.mark.parametrize("thr,kmax,kmin,kick", [(0.2e-3, 4e-6, -5e-6, 5e-3), (-0.31e-3, 5e-6, -4e-6, 5e-3)])
def test_threshold_is_the_servos_average_with_the_larger_kick(tmp_path, monkeypatch, thr, kmax, kmin, kick):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: servo_log(thr=thr, kmax=kmax, kmin=kmin))
    got = comparator.threshold(make_env(tmp_path), 16, 20.0, 12.6e6)
    assert got["mv"] == pytest.approx(thr * 1e3)
    assert got["kick_mv"] == pytest.approx(kick)
    assert got["power_mw"] == pytest.approx(1.8e-5 * VDD * 1e3)


@pytest.mark.parametrize("log", [
    servo_log(upmax=0.69, upmin=0.65),                 # up never fell in the window: not at the threshold
    servo_log(upmax=0.05, upmin=0.01),                 # up never rose
    servo_log(vmax=1.8e-3, vmin=-0.5e-3),              # the source still walking: no limit cycle
    servo_log(thr="failed"),
    servo_log().replace("kavg", "kxx"),
])
def test_threshold_refuses_a_servo_that_did_not_hold_or_a_failed_measure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.SimError):
        comparator.threshold(make_env(tmp_path), 16, 0.0, 12.6e6)


def rate_at(expr, t):
    """The value of gain()'s nested (time < end ? rate : ...) expression at time t."""
    for end, rate in re.findall(r"\(time < ([-+0-9.e]+) \? ([-+0-9.e]+) :", expr):
        if t < float(end):
            return float(rate)
    return float(re.search(r": ([-+0-9.e]+)\)+$", expr).group(1))


def test_servo_deck_steps_down_while_up_and_drives_both_sides_about_the_common_mode(tmp_path):
    advance = 12.6e-9
    deck = comparator.servo_deck(make_env(tmp_path), -20.0, 16, advance)
    assert "vcm cm 0 {vdd/2 + -2.000000e-02}" in deck
    assert "Bp_0 sp_0 0 V = v(cm) + v(s_0) / 2" in deck and "Bn_0 sn_0 0 V = v(cm) - v(s_0) / 2" in deck
    assert "Rsp_0 sp_0 inp_0 {32k*rscale}" in deck and "Rsn_0 sn_0 inn_0 {32k*rscale}" in deck
    assert "X1 vdd 0 inp_0 inn_0 ck az up_0 cmp_sa" in deck
    # the rate is positive while up is high, and the current out of vd is the rate: vd falls
    # when inp is above inn
    assert "Brt_0 rt_0 0 V = " in deck and "tanh((v(up_0) - 0.35) * 100)" in deck
    assert f"Bint_0 vd_0 0 I = v(rt_0) / {comparator.RATE:g}" in deck
    # the sources advance vd by the RC's time constant times vd's slope (-rt / RATE)
    assert f"Bs_0 s_0 0 V = v(vd_0) - {advance / comparator.RATE:.6e} * v(rt_0)" in deck
    assert ".ic v(x1.q)=0 v(x1.qb)=0.7" in deck
    t0, t1 = comparator.window(16)
    assert t0 == pytest.approx(comparator.T_CK_RISE + 16 * comparator.T)
    assert t1 == pytest.approx(t0 + comparator.AVERAGE * comparator.T)
    assert f".meas tran thr AVG v(vd_0) FROM={t0:.6e} TO={t1:.6e}" in deck
    assert f".tran {comparator.STEP} {t1:.6e} 0 {comparator.STEP_MAX}" in deck
    assert f".tran {comparator.STEP} {t1:.6e} 0 {comparator.STEP}" in comparator.servo_deck(
        make_env(tmp_path), 0.0, 16, advance, comparator.STEP)


def test_lead_is_the_rc_time_constant_times_the_slope_in_volts():
    # 0.8 mV a cycle: vd falls 0.2 V/us; 12.6 ns of advance puts the sources 2.52 mV below vd
    rate = rate_at(comparator.gain(((3, 0.8),), 0.05), comparator.T_CK_RISE + 2 * comparator.T)
    assert rate == pytest.approx(0.8e-3 / comparator.T * comparator.RATE)
    assert 12.6e-9 / comparator.RATE * rate == pytest.approx(2.52e-3)


def test_window_starts_after_the_gears_or_the_settling_whichever_is_later():
    gears = ((3, 0.8), (3, 0.4), (2, 0.2), (2, 0.1))
    for settle, cycles in ((5, 10), (14, 14)):
        t0, t1 = comparator.window(settle, gears, 12)
        assert t0 == pytest.approx(comparator.T_CK_RISE + cycles * comparator.T)
        assert t1 - t0 == pytest.approx(12 * comparator.T)


def test_gain_is_a_whole_step_a_cycle_in_each_gear_and_changes_between_decisions():
    T, t_ck = comparator.T, comparator.T_CK_RISE
    g = comparator.gain(((3, 0.8), (2, 0.2)), 0.05)
    at = [rate_at(g, t_ck + k * T + T / 2) / comparator.RATE * T * 1e3 for k in range(-1, 7)]
    assert at == pytest.approx([0, 0.8, 0.8, 0.8, 0.2, 0.2, 0.05, 0.05])
    # no change of rate on ck's edges (the advance turns one into a step of the sources)
    for k in range(7):
        assert rate_at(g, t_ck + k * T - 1e-12) == rate_at(g, t_ck + k * T + 1e-12)
    for bad in (((0, 0.8),), ((3, -0.1),), ()):
        with pytest.raises(common.SimError):
            comparator.gain(bad, 0.05)


@pytest.mark.parametrize("pole,cycles", [(12.6e6, 16), (8.75e6, 23), (19.6e6, 11)])
def test_settle_cycles_hold_five_time_constants(pole, cycles):
    assert comparator.settle_cycles(pole) == cycles
    assert comparator.settle_cycles(pole) * comparator.T >= 5 / (2 * math.pi * pole)
    assert comparator.settle_cycles(pole, 3) == math.ceil(3 / (2 * math.pi * pole) / comparator.T)
    assert comparator.tau(pole) == pytest.approx(1 / (2 * math.pi * pole))
    with pytest.raises(common.SimError):
        comparator.settle_cycles(0.0)
    with pytest.raises(common.SimError):
        comparator.tau(0.0)


def test_run_servo_runs_again_at_the_fine_step_only_when_the_step_collapsed(tmp_path, monkeypatch):
    steps = []

    def run(deck, folder, name="run", allow=(), tstop=None):
        steps.append(deck)
        if deck == comparator.STEP_MAX:
            raise common.SimError("ngspice run x.sp did not finish cleanly (exit 0): [' Timestep too small']")
        return "ok"

    monkeypatch.setattr(common, "run_ngspice", run)
    assert comparator.run_servo(lambda step: step, tmp_path, "x") == "ok"
    assert steps == [comparator.STEP_MAX, comparator.STEP]

    def other(deck, folder, name="run", allow=(), tstop=None):
        steps.append(deck)
        raise common.SimError("measure(s) failed or missing: thr" if deck == comparator.STEP_MAX
                              else "Timestep too small")

    steps.clear()
    monkeypatch.setattr(common, "run_ngspice", other)
    with pytest.raises(common.SimError, match="thr"):
        comparator.run_servo(lambda step: step, tmp_path, "x")
    assert steps == [comparator.STEP_MAX]

    def always(deck, folder, name="run", allow=(), tstop=None):
        raise common.SimError("Timestep too small")

    monkeypatch.setattr(common, "run_ngspice", always)
    with pytest.raises(common.SimError):
        comparator.run_servo(lambda step: step, tmp_path, "x")


def test_threshold_as_a_phase_through_kpd():
    # 0.63 V/rad at 250 MHz: 1 mV is 1.0106 ps
    assert comparator.mv_to_ps(1.0) == pytest.approx(1e-3 / 0.63 / (2 * math.pi * 250e6) * 1e12)
    assert comparator.mv_to_ps(-0.5) == pytest.approx(-0.50530, rel=1e-4)


def rc_rows(pole, r_load, f=np.logspace(5, 9, 161)):
    """AC rows of a detector output of R_L = 32 k loaded by R_s + 1/sC_s (complex), unloaded = 1."""
    r_l = comparator.R_L
    c = 1 / (2 * math.pi * pole * (r_load + r_l))
    z = r_load + 1 / (1j * 2 * math.pi * f * c)
    loaded = np.abs(z / (z + r_l))
    filtered = np.abs(1 / (1 + 1j * 2 * math.pi * f * c * (r_load + r_l)))
    return np.column_stack([f, loaded, np.ones_like(f), filtered])


@pytest.mark.parametrize("pole,r_s", [(12.6e6, 750e3), (8.8e6, 480e3)])
def test_pole_and_loss_of_a_known_rc(pole, r_s):
    rows = rc_rows(pole, r_s)
    got_pole, loss = comparator.pole_and_loss(rows)
    assert got_pole == pytest.approx(pole, rel=2e-3)
    f, r_l = 20e6, comparator.R_L
    c = 1 / (2 * math.pi * pole * (r_s + r_l))
    z = r_s + 1 / (1j * 2 * math.pi * f * c)
    assert loss == pytest.approx(1 - abs(z / (z + r_l)), abs=2e-4)


def test_pole_and_loss_refuse_rows_without_a_pole_or_out_of_order():
    rows = rc_rows(12.6e6, 750e3)
    flat = rows.copy()
    flat[:, 3] = 1.0
    with pytest.raises(common.SimError, match="3 dB"):
        comparator.pole_and_loss(flat)
    with pytest.raises(common.SimError):
        comparator.pole_and_loss(rows[::-1])
    with pytest.raises(common.SimError):
        comparator.pole_and_loss(rows[rows[:, 0] < 1e7])      # does not reach 20 MHz


def test_read_ac_refuses_missing_short_or_garbled_files(tmp_path):
    with pytest.raises(common.SimError, match="no data file"):
        comparator.read_ac(tmp_path / "none.dat")
    short = tmp_path / "short.dat"
    np.savetxt(short, rc_rows(12.6e6, 750e3)[:5])
    with pytest.raises(common.SimError):
        comparator.read_ac(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join("1e6 0.9 1.0" for _ in range(20)) + "\n")
    with pytest.raises(common.SimError, match="columns"):
        comparator.read_ac(garbled)
    good = tmp_path / "good.dat"
    np.savetxt(good, rc_rows(12.6e6, 750e3))
    assert comparator.read_ac(good).shape == (161, 4)


def test_ac_deck_loads_one_pair_of_sources_and_compares_with_the_other(tmp_path):
    deck = comparator.ac_deck(make_env(tmp_path))
    assert "vsp sp 0 dc {vdd/2} ac 0.5" in deck and "vsn sn 0 dc {vdd/2} ac 0.5 180" in deck
    assert "X1 vdd 0 inp inn ck az up cmp_sa" in deck
    assert "Rop sp op {32k*rscale}" in deck and "Ed d 0 inp inn 1" in deck and "Eo o 0 op on 1" in deck


@pytest.mark.parametrize("rise,fall", [(45e-12, 60e-12), (60e-12, 45e-12)])
def test_delay_is_the_slower_direction(tmp_path, monkeypatch, rise, fall):
    def fake(text, folder, name, **k):
        d = rise if name == "delay_rise" else fall
        return f"tck = 2.01e-09\ntup = {2.01e-9 + d}\n"

    monkeypatch.setattr(common, "run_ngspice", fake)
    assert comparator.delay(make_env(tmp_path), 0.3) == pytest.approx(60.0)


def test_delay_drives_inp_above_inn_by_the_threshold_and_overdrive(tmp_path, monkeypatch):
    seen = {}

    def fake(text, folder, name, **k):
        seen[name] = text
        return "tck = 2.01e-09\ntup = 2.06e-09\n"

    monkeypatch.setattr(common, "run_ngspice", fake)
    comparator.delay(make_env(tmp_path), 0.3)
    assert "vinp inp 0 {vdd/2 + 5.150000000e-03}" in seen["delay_rise"]
    assert "vinn inn 0 {vdd/2 - 5.150000000e-03}" in seen["delay_rise"]
    assert "vinp inp 0 {vdd/2 + -4.850000000e-03}" in seen["delay_fall"]


def test_delay_raises_when_up_never_moves(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: "tck = 2.01e-09\ntup = failed\n")
    with pytest.raises(common.SimError):
        comparator.delay(make_env(tmp_path), 0.3)


def test_main_refuses_a_netlist_without_the_comparator(tmp_path):
    env = make_env(tmp_path)
    env.netlist_text = ".subckt ota vdd vss inp inn en gsel vbias out\n"
    with pytest.raises(common.SimError):
        comparator.main(env, None)


def fake_parts(monkeypatch):
    """The bench's parts as stand-ins that record their calls, in order."""
    ran = []
    values = {0.0: 0.12, -20.0: -0.05, 20.0: 0.21}
    monkeypatch.setattr(comparator, "pole_loss", lambda env: ran.append("ac") or (12.6e6, 0.032))

    def threshold(env, settle, cm_mv=0.0, pole=None):
        ran.append(f"thr{cm_mv:+g}")
        # three of the AC run's time constants (12.6 ns) and the servo's advance on that same pole
        assert settle == 10 and pole == 12.6e6
        return {"mv": values[cm_mv], "kick_mv": 0.004 + cm_mv * 1e-5, "kick_mean_mv": 0.0, "power_mw": 0.012}

    monkeypatch.setattr(comparator, "threshold", threshold)
    monkeypatch.setattr(comparator, "delay", lambda env, thr: ran.append("delay") or 40.0)
    return ran


OWN = ["thr-20", "thr+20", "delay"]


@pytest.mark.parametrize("corner,temp,own,thr", [("tt", 25.0, True, False), ("tt", 0.0, False, True),
                                                 ("tt", 100.0, False, True), ("ss", 100.0, True, True),
                                                 ("ff", 0.0, True, True), ("x_cross", 25.0, True, True)])
def test_main_runs_what_its_temperature_judges(tmp_path, monkeypatch, capsys, corner, temp, own, thr):
    env = make_env(tmp_path)
    env.corner, env.temp = corner, temp
    ran = fake_parts(monkeypatch)
    assert comparator.main(env, None) == 0
    out = common.parse_meas(capsys.readouterr().out)
    assert ("cmp_threshold_cm_low_mv" in out) == own and ("cmp_kpd_loss_pct" in out) == own
    assert ("cmp_threshold_mv" in out) == thr and ("cmp_threshold_ps" in out) == thr
    # the threshold runs go side by side: their order is not fixed
    assert ran[0] == "ac" and sorted(ran) == sorted(["ac"] + ["thr+0"] * thr + OWN * own)
    assert not own or ran[-1] == "delay"
    if own:
        assert (out["cmp_threshold_cm_low_mv"], out["cmp_threshold_cm_high_mv"]) == (-0.05, 0.21)
        assert (out["cmp_pole_mhz"], out["cmp_kpd_loss_pct"], out["cmp_delay_ps"]) == (12.6, 3.2, 40.0)
        assert out["cmp_kick_mv"] == pytest.approx(0.0042)
    if thr:
        assert out["cmp_threshold_mv"] == 0.12
        assert out["cmp_threshold_ps"] == pytest.approx(comparator.mv_to_ps(0.12), rel=1e-5)


@pytest.mark.parametrize("corner,temp,folder,own,thr", [("ss", 100.0, "ss", True, False),
                                                        ("ss", 100.0, "ss_temp_100", False, True),
                                                        ("ff", 0.0, "ff", True, False),
                                                        ("ff", 0.0, "ff_temp_0", False, True),
                                                        ("ff", 100.0, "ff_temp_100", False, True),
                                                        ("ff", 0.0, "ff_temp_100", True, True)])
def test_main_runs_what_its_signoff_point_judges(tmp_path, monkeypatch, capsys, corner, temp, folder, own, thr):
    env = make_env(tmp_path)
    env.corner, env.temp, env.dir = corner, temp, tmp_path / folder
    env.dir.mkdir()
    ran = fake_parts(monkeypatch)
    assert comparator.main(env, None) == 0
    out = common.parse_meas(capsys.readouterr().out)
    assert ("cmp_threshold_cm_high_mv" in out) == own and ("cmp_threshold_mv" in out) == thr
    assert ran[0] == "ac" and sorted(ran) == sorted(["ac"] + ["thr+0"] * thr + OWN * own)


def test_main_prints_nothing_when_a_run_fails(tmp_path, monkeypatch, capsys):
    env = make_env(tmp_path)
    env.corner, env.temp = "ss", 100.0
    fake_parts(monkeypatch)

    def fails(env, thr):
        raise common.SimError("delay stopped")

    monkeypatch.setattr(comparator, "delay", fails)
    with pytest.raises(common.SimError):
        comparator.main(env, None)
    assert capsys.readouterr().out == ""
