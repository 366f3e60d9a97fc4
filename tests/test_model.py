import math
from types import SimpleNamespace

import numpy as np
import pytest

from qlk import common, model


def second_order(f, fn, zeta):
    s = 2j * math.pi * f
    wn = 2 * math.pi * fn
    return wn * wn / (s * s + 2 * zeta * wn * s + wn * wn)


def known_bw_peak(fn, zeta):
    bw = fn * math.sqrt(1 - 2 * zeta**2 + math.sqrt(4 * zeta**4 - 4 * zeta**2 + 2))
    peak = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta**2)) if zeta < 1 / math.sqrt(2) else 0.0
    return bw, peak


def tone_record(fn, zeta, amp=model.TONE_AMP_PS, noise_ps=0.0):
    """A record as the monitor writes it, the output following a known second-order transfer."""
    tones, start = [], 100
    for m in model.TONE_M:
        stop = start + model.TONE_SETTLE + model.TONE_WINDOW
        tones.append((start, stop, m * 250e6 / model.TONE_WINDOW, amp))
        start = stop
    cyc = np.arange(start + 1, dtype=float)
    dev = np.zeros_like(cyc)
    out = np.zeros_like(cyc)
    for a, b, fm, amp_ps in tones:
        sel = (cyc >= a) & (cyc < b)
        t = (cyc[sel] - a) * model.T_REF_PS * 1e-12
        h = second_order(fm, fn, zeta)
        dev[sel] = amp_ps * np.sin(2 * math.pi * fm * t)
        out[sel] = amp_ps * abs(h) * np.sin(2 * math.pi * fm * t + np.angle(h))
    rng = np.random.default_rng(7)
    err = out - dev + noise_ps * rng.standard_normal(len(cyc))
    rec = {c: np.zeros_like(cyc) for c in model.RECORD_COLUMNS}
    rec.update(cycle=cyc, dev_ps=dev, err_ps=err, lock=np.ones_like(cyc), running=np.ones_like(cyc))
    return rec, tones


@pytest.mark.parametrize("fn, zeta", [(14.15e6, 0.5), (10e6, 0.9), (12e6, 0.35)])
def test_bandwidth_and_peaking_of_a_known_second_order(fn, zeta):
    bw, peak = known_bw_peak(fn, zeta)
    pts = [(f, second_order(f, fn, zeta)) for f in (m * 250e6 / model.TONE_WINDOW for m in model.TONE_M)]
    got_bw, got_peak = model.bandwidth_peaking(pts)
    assert got_bw == pytest.approx(bw, rel=0.02)
    assert got_peak == pytest.approx(peak, rel=0.02, abs=0.02)


def test_tone_response_reads_the_known_transfer_through_noise():
    rec, tones = tone_record(14.15e6, 0.5, noise_ps=1.0)
    pts = model.tone_response(rec, tones)
    for fm, h in pts:
        assert abs(h - second_order(fm, 14.15e6, 0.5)) < 0.02
    bw, peak = model.bandwidth_peaking(pts)
    known = known_bw_peak(14.15e6, 0.5)
    assert bw == pytest.approx(known[0], rel=0.02)
    assert peak == pytest.approx(known[1], rel=0.02)


def test_tone_response_sign_of_the_error():
    # the divider's error is added to the reference's deviation: an output that does not move
    # (err = -dev) has no transfer, one that follows exactly (err = 0) has unity
    rec, tones = tone_record(14.15e6, 0.5)
    rec["err_ps"] = np.zeros_like(rec["dev_ps"])
    assert all(abs(h - 1) < 1e-9 for _, h in model.tone_response(rec, tones))
    rec["err_ps"] = -rec["dev_ps"]
    assert all(abs(h) < 1e-9 for _, h in model.tone_response(rec, tones))


def test_tone_response_refuses_a_short_or_empty_record():
    rec, tones = tone_record(14.15e6, 0.5)
    short = {k: v[:-500] for k, v in rec.items()}
    with pytest.raises(common.SimError):
        model.tone_response(short, tones)
    with pytest.raises(common.SimError):
        model.tone_response({k: v[:0] for k, v in rec.items()}, tones)


def test_bandwidth_refuses_too_few_or_no_crossing():
    with pytest.raises(common.SimError):
        model.bandwidth_peaking([])
    with pytest.raises(common.SimError):
        model.bandwidth_peaking([(1e6, 1.0), (2e6, 0.99), (4e6, 0.98)])
    with pytest.raises(common.SimError):
        model.bandwidth_peaking([(4e6, 1.0), (2e6, 0.5), (8e6, 0.1)])


def test_jtf_figures_pick_the_farther_bandwidth_and_larger_peaking_in_either_order():
    assert model.jtf_figures({28: 12e6, 32: 20e6}, {28: 0.2, 32: 0.9}) == (12e6, 0.9)
    assert model.jtf_figures({28: 20e6, 32: 12e6}, {28: 0.9, 32: 0.2}) == (12e6, 0.9)
    assert model.jtf_figures({28: 17e6, 32: 24e6}, {28: 0.0, 32: 0.0})[0] == 24e6
    with pytest.raises(common.SimError):
        model.jtf_figures({}, {})


def test_relock_figures_take_the_worst_of_each_sign_and_of_both(capsys):
    model.print_relock({+1: [0.52, 0.71], -1: [0.64, 0.58]})
    out = capsys.readouterr().out
    assert "relock_us_vos_pos = 0.7100" in out
    assert "relock_us_vos_neg = 0.6400" in out
    assert "relock_us = 0.7100" in out
    model.print_relock({+1: [0.71, 0.52], -1: [0.58, 0.93]})
    out = capsys.readouterr().out
    assert "relock_us_vos_pos = 0.7100" in out and "relock_us = 0.9300" in out


def test_relock_figures_without_a_relock_at_one_sign(capsys):
    model.print_relock({+1: [0.52, None], -1: [0.64, 0.58]})
    out = capsys.readouterr().out
    assert "relock_us_vos_neg = 0.6400" in out
    assert "relock_us_vos_pos" not in out and "relock_us =" not in out


def test_relock_figures_refuse_a_missing_sign():
    with pytest.raises(common.SimError):
        model.print_relock({+1: [0.5]})
    with pytest.raises(common.SimError):
        model.print_relock({+1: [0.5], -1: []})


def test_relock_runs_with_the_offset_in_the_models_parameters(monkeypatch, tmp_path):
    """relock() hands its offset to run(), which writes it as ota_offset_v; a scenario without one
    runs at 0."""
    import contextlib

    class Stop(Exception):
        pass

    def stop(*a, **k):
        raise Stop

    monkeypatch.setattr(common, "slot", contextlib.nullcontext)
    monkeypatch.setattr(common, "run_process", stop)
    params = {"blocks": {"vdd": 0.7}}
    with pytest.raises(Stop):
        model.relock("exe", tmp_path, params, 32, 50.0, 1000, -model.OTA_OFFSET_3SIGMA_V)
    files = list(tmp_path.glob("relock_*.params"))
    assert len(files) == 1 and "vos-42.6mv" in files[0].name
    lines = dict(line.split(None, 1) for line in files[0].read_text().splitlines())
    assert lines["ota_offset_v"] == "1 -0.0426"
    with pytest.raises(Stop):
        model.coldstart("exe", tmp_path, params, 32)
    lines = dict(line.split(None, 1) for line in (tmp_path / "coldstart_n32.params").read_text().splitlines())
    assert lines["ota_offset_v"] == "1 0"


def lock_record(n=400):
    cyc = np.arange(n, dtype=float)
    rec = {c: np.zeros(n) for c in model.RECORD_COLUMNS}
    rec.update(cycle=cyc, running=np.ones(n), lock=(cyc >= 100).astype(float),
               err_ps=np.where(cyc < 150, 200.0, 3.0))
    return rec


def test_settle_cycle_needs_lock_and_phase_for_good():
    rec = lock_record()
    assert model.settle_cycle(rec, 0) == 150
    rec["err_ps"][300] = -30.0
    assert model.settle_cycle(rec, 0) == 301
    rec["lock"][350] = 0.0
    assert model.settle_cycle(rec, 0) == 351
    assert model.settle_cycle(rec, 360) == 360


def test_settle_cycle_none_when_never_settled():
    rec = lock_record()
    rec["err_ps"][-1] = 100.0
    assert model.settle_cycle(rec, 0) is None


def test_read_record_refuses_missing_empty_and_garbled(tmp_path):
    with pytest.raises(common.SimError):
        model.read_record(tmp_path / "none.record")
    empty = tmp_path / "empty.record"
    empty.write_text("")
    with pytest.raises(common.SimError):
        model.read_record(empty)
    good = "0 16.0 0.0 12.5 3.2 6 84 8 1 0 1 1 8.0e9\n"
    (tmp_path / "ok.record").write_text(good * 3)
    rec = model.read_record(tmp_path / "ok.record")
    assert rec["err_ps"][1] == 12.5 and rec["fine"][2] == 84
    (tmp_path / "short.record").write_text(good + "1 16.0 0.0 12.5\n")
    with pytest.raises(common.SimError):
        model.read_record(tmp_path / "short.record")
    (tmp_path / "text.record").write_text(good.replace("12.5", "nan?"))
    with pytest.raises(common.SimError):
        model.read_record(tmp_path / "text.record")


def test_fine_for_interpolates_in_period():
    codes = [0, 128, 255]
    periods = [100e-12, 110e-12, 120e-12]
    assert model.fine_for(codes, periods, 1 / 105e-12) == pytest.approx(64.0)
    assert model.fine_for(codes, periods, 1 / 115e-12) == pytest.approx(128 + 127 / 2)
    assert model.fine_for(codes, periods, 1 / 90e-12) == 0.0
    assert model.fine_for(codes, periods, 1 / 130e-12) == 255.0


@pytest.mark.parametrize("k, tau", [(7.6e7, 1e-9), (4e7, 0.5e-9), (1.5e8, 1.5e-9)])
def test_fit_loop_recovers_a_known_loop(k, tau):
    fs = [m * 250e6 / model.TONE_WINDOW for m in model.TONE_M]
    pts = list(zip(fs, model.linear_transfer(fs, k, tau, 36e6)))
    got_k, got_tau = model.fit_loop(pts, 36e6)
    assert got_k == pytest.approx(k, rel=0.02)
    assert got_tau == pytest.approx(tau, rel=0.05, abs=0.05e-9)


def test_fit_loop_refuses_too_few_points():
    with pytest.raises(common.SimError):
        model.fit_loop([(1e6, 1.0)], 36e6)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_files_hold_what_their_figures_give(corner):
    path = model.ROOT / "tests" / "cases" / f"model_{corner}.params"
    fig, values = model.read_case(path)
    assert set(fig) == set(model.CASE_FIGURES)
    want = model.case_params(fig)
    assert set(values) == set(want)
    for name, v in want.items():
        v = list(v) if isinstance(v, (list, tuple)) else [v]
        assert values[name] == pytest.approx(v, rel=1e-9, abs=1e-30), name


def test_case_params_places_8g0_at_its_fine_position():
    fig, _ = model.read_case(model.ROOT / "tests" / "cases" / "model_ss.params")
    p = model.case_params(fig)
    b = model.CASE_BAND_8G0
    codes = p["ring_codes"]
    # band 0's row, relative to its own period, holds on every band
    periods = [1 / p["ring_f128"][b] * (1 + d * p["ring_f128"][0]) for d in p["ring_dp"][:len(codes)]]
    assert model.fine_for(codes, periods, 8.0e9) / 255 == pytest.approx(fig["fine_pos_8g0"], abs=0.005)
    with pytest.raises(common.SimError):
        model.case_params({k: v for k, v in fig.items() if k != "kvco_ghz_per_v"})


def test_read_case_refuses_a_short_line(tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text("# figure vdd = 0.7\nring_f128 16 1 2 3\n")
    with pytest.raises(common.SimError):
        model.read_case(bad)


def test_ring_table_takes_the_measured_codes_and_the_line_between_them():
    assert model.window_codes(2) == [0, 1, 2, 3, 4, 5, 6]
    assert model.window_codes(253) == [249, 250, 251, 252, 253, 254, 255]
    got = model.fill_periods({0: 1.0, 32: 2.0, 20: 1.8}, [0, 10, 20, 26, 32])
    assert got == pytest.approx([1.0, 1.4, 1.8, 1.9, 2.0])


def synthetic_ring(monkeypatch, slope=1e-3):
    """The ring as model.ring_f sees it: band b at 10 GHz / 1.07**b, period rising by `slope`
    a fine code from fine 128, frequency rising by half of VCTRL; every run recorded."""
    asked = []

    def f(b, k, dv=0.0):
        return 10e9 / 1.07 ** b / (1 + slope * (k - 128)) * (1 + 0.5 * dv)

    def ring_f(env, b, k, dv=0.0, temp=None):
        asked.append((b, k, dv, temp))
        return f(b, k, dv)

    def simulate(env, points, tag, temp=None, **kw):
        asked.extend((b, k, dv, temp) for b, k, dv in points)
        return [{"f": f(b, k, dv)} for b, k, dv in points]

    monkeypatch.setattr(model, "ring_f", ring_f)
    monkeypatch.setattr(model.ring, "simulate", simulate)
    monkeypatch.setattr(model.ring, "together", lambda calls: [c() for c in calls])
    monkeypatch.setattr(model.ring, "grid", lambda env, points, _longer=None: (1e-12, 1e-8))
    return f, asked


def test_a_preset_table_holds_the_preset_band_and_window_alone(monkeypatch):
    f, asked = synthetic_ring(monkeypatch)
    env = SimpleNamespace(temp=25.0)
    blocks, info = model.ring_params(env, (32,), {32: (11, 163)})
    assert {b for b, *_ in asked} == {11}
    assert all(t is None for *_, t in asked)
    assert blocks["ring_bands"] == [11]
    assert blocks["ring_codes"] == list(range(159, 168))
    assert [c for c, x in enumerate(blocks["ring_f128"]) if x != 0.0] == [11]
    assert blocks["ring_f128"][11] == pytest.approx(f(11, 128))
    assert blocks["ring_temps"] == [25.0] and blocks["ring_h"] == [1.0]
    assert blocks["ring_v"] == model.VCTRL_NEAR
    assert blocks["ring_g"] == pytest.approx([1 + 0.5 * v for v in model.VCTRL_NEAR])
    assert sorted(dv for *_, dv, _ in asked if dv != 0.0) == sorted(v for v in model.VCTRL_NEAR if v != 0.0)
    # period offsets from fine 128 at the window's codes
    p128 = 1 / f(11, 128)
    assert blocks["ring_dp"] == pytest.approx([p128 * 1e-3 * (k - 128) for k in range(159, 168)], rel=1e-9)
    assert info["f_ring"][32] == pytest.approx(f(11, 163))
    assert info["kvco"][32] == pytest.approx(0.5 * f(11, 163), rel=1e-9)
    assert info["fine_lsb_hz"][32] == pytest.approx(p128 * 1e-3 * 8e9 ** 2, rel=1e-9)
    assert sorted({k for _, k, dv, _ in asked if dv == 0.0}) == [128] + list(range(159, 168))


def test_a_preset_table_at_the_end_of_the_fine_range(monkeypatch):
    synthetic_ring(monkeypatch)
    blocks, info = model.ring_params(SimpleNamespace(temp=0.0), (28,), {28: (3, 253)})
    assert blocks["ring_codes"] == list(range(249, 256))
    assert info["codes"][28] == 253


def test_a_preset_table_refuses_a_period_that_does_not_rise(monkeypatch):
    synthetic_ring(monkeypatch, slope=-1e-3)
    with pytest.raises(common.SimError, match="period not rising"):
        model.ring_params(SimpleNamespace(temp=25.0), (32,), {32: (11, 163)})


def test_without_a_preset_the_table_holds_every_band(monkeypatch):
    f, asked = synthetic_ring(monkeypatch)
    blocks, info = model.ring_params(SimpleNamespace(temp=25.0), (28, 32))
    assert all(x > 0 for x in blocks["ring_f128"])
    assert blocks["ring_temps"] == [0.0, 25.0, 50.0]
    assert 15 in blocks["ring_bands"] and blocks["ring_codes"] == model.FINE_CODES
    assert blocks["ring_v"] == model.VCTRL_POINTS and len(blocks["ring_g"]) == len(blocks["ring_bands"]) * 11


def synthetic_detector(monkeypatch):
    """qspd at 0.1 V a cycle of phase, the OTA and filter at 2 mS (N = 32) or 1.5 mS (N = 28) into
    2 kohm; every transient recorded by its OTA gain."""
    runs = []

    def tran(env, name, d, gsel):
        runs.append(gsel)
        v = 0.1 * d / model.detector.T
        return v, (2e-3 if gsel else 1.5e-3) * v * 2000.0

    monkeypatch.setattr(model.detector, "run_dc_ac", lambda env: {"z0": 2000.0, "pole": 50e6, "g0": 1.5, "g1": 2.0})
    monkeypatch.setattr(model, "detector_tran", tran)
    monkeypatch.setattr(model.common, "side_by_side", lambda calls, limit=None: [c() for c in calls])
    return runs


def test_detector_params_at_both_gains(monkeypatch):
    runs = synthetic_detector(monkeypatch)
    blocks, info = model.detector_params(None)
    assert sorted(runs) == [0] * len(model.QSPD_THETA) + [1] * len(model.QSPD_THETA)
    slope = 0.1 / (2 * math.pi)
    assert info["kpdg"][32] == pytest.approx(slope * 2e-3 * 2000, rel=1e-6)
    assert info["kpdg"][28] == pytest.approx(slope * 1.5e-3 * 2000, rel=1e-6)
    assert blocks["ota_i_n28"] == pytest.approx([1.5e-3 * v for v in blocks["ota_vid"]], rel=1e-6)


def test_detector_params_at_n32_alone_leave_the_n28_gain_out(monkeypatch):
    runs = synthetic_detector(monkeypatch)
    blocks, info = model.detector_params(None, (32,))
    assert runs == [1] * len(model.QSPD_THETA)
    assert set(info["kpdg"]) == {32}
    assert info["kpdg"][32] == pytest.approx(0.1 / (2 * math.pi) * 2e-3 * 2000, rel=1e-6)
    assert blocks["ota_i_n28"] == [0.0] * len(blocks["ota_vid"])
    assert blocks["ota_i_n32"] == pytest.approx([2e-3 * v for v in blocks["ota_vid"]], rel=1e-6)
    runs.clear()
    blocks, info = model.detector_params(None, (28,))
    assert runs == [0] * len(model.QSPD_THETA)
    assert set(info["kpdg"]) == {28}
    assert info["kpdg"][28] == pytest.approx(0.1 / (2 * math.pi) * 1.5e-3 * 2000, rel=1e-6)
    assert blocks["ota_i_n32"] == [0.0] * len(blocks["ota_vid"])
    assert blocks["ota_i_n28"] == pytest.approx([1.5e-3 * v for v in blocks["ota_vid"]], rel=1e-6)
    with pytest.raises(common.SimError, match="no OTA gain"):
        model.detector_params(None, (30,))


def test_detector_params_near_balance_hold_the_phases_about_it(monkeypatch):
    runs = synthetic_detector(monkeypatch)
    blocks, info = model.detector_params(None, (32,), near=True)
    assert blocks["qspd_theta"] == [-0.125, -0.0625, -0.02, -0.005, 0.0, 0.005, 0.02, 0.0625, 0.125]
    assert runs == [1] * 10
    # the OTA keeps the -0.5 cycle run's point: qspd's output there is next to zero input
    assert blocks["ota_vid"] == pytest.approx([-0.05] + [0.1 * t for t in blocks["qspd_theta"]])
    assert blocks["qspd_vpd"] == pytest.approx([0.1 * t for t in blocks["qspd_theta"]], rel=1e-9)
    assert info["kpdg"][32] == pytest.approx(0.1 / (2 * math.pi) * 2e-3 * 2000, rel=1e-6)
    full, _ = model.detector_params(None, (32,))
    assert full["qspd_theta"] == model.QSPD_THETA and full["qspd_theta"][0] == -0.5


def test_a_ring_run_takes_the_ring_benchs_own_step_and_length(monkeypatch):
    seen = []
    monkeypatch.setattr(model.ring, "simulate", lambda env, points, tag, temp=None, **kw:
                        seen.append((points, tag, temp, kw)) or [{"f": 8e9}])
    assert model.ring_f(None, 5, 156) == 8e9
    assert model.ring_f(None, 5, 156, -0.1, 100) == 8e9
    assert seen[0] == ([(5, 156, 0.0)], "m_c5_f156_v+0", None, {})
    assert seen[1] == ([(5, 156, -0.1)], "m_c5_f156_v-100_t100", 100, {})
