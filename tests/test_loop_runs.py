import math

import numpy as np
import pytest

from qlk import common, loop
from test_loop_bench import VDD, T, record, settled

F8 = 8e9


def test_edges_from_the_phase_of_a_known_ring():
    t = np.sort(np.r_[np.linspace(0, 20e-9, 700), np.linspace(3e-9, 4e-9, 333)])
    x = F8 * (t - 1e-9)
    e = loop.phase_edges(t, x, 2e-9, 10e-9)
    assert len(e) == 64
    assert e[0] == pytest.approx(2e-9, abs=1e-15)
    assert np.allclose(np.diff(e), 1 / F8, rtol=1e-9)
    # half the frequency, half the edges
    assert len(loop.phase_edges(t, x / 2, 2e-9, 10e-9)) == 32


def test_edges_from_the_phase_carry_its_sidebands():
    t = np.linspace(0, 40e-9, 20001)
    beta = 0.02
    x = F8 * t + beta / (2 * math.pi) * np.sin(2 * math.pi * 2 * loop.FREF * t)
    e = loop.phase_edges(t, x, 4e-9, 36e-9)
    from qlk import measure
    s = measure.sidebands(e, (1, 2, 4), loop.FREF)
    assert s[2] == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert s[1] < -70 and s[4] < -70


def test_edges_from_a_garbled_or_stopped_phase_raise():
    t = np.linspace(0, 10e-9, 500)
    x = F8 * t
    with pytest.raises(ValueError):
        loop.phase_edges(t, np.r_[x[:-1], np.nan], 1e-9, 9e-9)
    with pytest.raises(ValueError):
        loop.phase_edges(t, x[::-1], 1e-9, 9e-9)
    with pytest.raises(ValueError):
        loop.phase_edges(t, np.zeros_like(t), 1e-9, 9e-9)
    with pytest.raises(ValueError):
        loop.phase_edges(t, x, 1e-9, 11e-9)
    with pytest.raises(ValueError):
        loop.phase_edges(t[:100], x, 1e-9, 2e-9)


@pytest.mark.parametrize("lag", [0.3e-12, 60e-12, 124e-12])
def test_counts_of_a_locked_clock(lag):
    ref = 1e-9 + T * np.arange(11)
    clk = ref[0] - 2e-9 + lag + np.arange(700) / (32 / T)
    assert list(loop.cycle_counts(ref, clk)) == [32] * 10
    # twice the frequency, or N = 28, or one edge lost
    assert list(loop.cycle_counts(ref, ref[0] - 2e-9 + lag + np.arange(1400) / (64 / T))) == [64] * 10
    assert list(loop.cycle_counts(ref, ref[0] - 2e-9 + lag + np.arange(700) / (28 / T))) == [28] * 10
    c = loop.cycle_counts(ref, np.delete(clk, 16 + 32 * 5 + 3))
    assert sorted(c) == [31] + [32] * 9


@pytest.mark.parametrize("drift", [30e-12, -30e-12, 213e-12, -213e-12])
@pytest.mark.parametrize("ndiv", [28, 32])
def test_counts_where_the_offset_crosses_half_a_period(drift, ndiv):
    """The clock's edges start just inside half an output period of the reference edges and
    drift across it: N in every cycle, both ways (the nearest edge alone gave N - 1 or N + 1)."""
    ref = 1e-9 + T * np.arange(11)
    tout = T / ndiv
    start = np.sign(drift) * (tout / 2 - 10e-12)
    clk = ref[0] - 2e-9 + start + np.arange(800) * tout
    clk = clk + drift * np.clip((clk - ref[0]) / (10 * T), 0, 1)
    assert list(loop.cycle_counts(ref, clk)) == [ndiv] * 10
    # one output cycle more inside the fifth reference cycle is still counted there
    extra = np.sort(np.r_[clk, ref[4] + T / 2 + 0.25 * tout])
    c = loop.cycle_counts(ref, extra)
    assert list(c) == [ndiv] * 4 + [ndiv + 1] + [ndiv] * 5


def test_counts_with_too_few_or_unspanned_edges_raise():
    ref = 1e-9 + T * np.arange(11)
    clk = np.arange(1000) / (32 / T)
    with pytest.raises(ValueError):
        loop.cycle_counts(ref[:1], clk)
    with pytest.raises(ValueError):
        loop.cycle_counts(ref, clk[clk > 2e-9])
    with pytest.raises(ValueError):
        loop.cycle_counts(ref, clk[clk < 30e-9])
    with pytest.raises(ValueError):
        loop.cycle_counts(ref, np.r_[clk[:5], np.nan, clk[6:]])


def decay(offset, settled=5e-12, n=11, tau=2.5):
    return settled + offset * np.exp(-np.arange(n) / tau)


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_of_the_right_sign(sign):
    e = decay(sign * 60e-12)
    dv = 0.002 + sign * 0.020 * np.exp(-np.arange(11) / 3)
    r = loop.correction(e, dv, 5.0, 0.002, kvco_sign=1)
    assert r["ok"]
    assert r["offset_ps"] == pytest.approx(sign * 60, abs=1e-6)
    assert r["dv_move_mv"] * sign > 10
    # VCTRL the other way, or a ring that slows with VCTRL, is the wrong sign
    assert not loop.correction(e, 0.004 - dv, 5.0, 0.002, kvco_sign=1)["ok"]
    assert not loop.correction(e, dv, 5.0, 0.002, kvco_sign=-1)["ok"]


def test_correction_that_does_not_shrink_or_has_no_offset():
    dv = 0.02 * np.ones(11)
    r = loop.correction(decay(60e-12, tau=40), dv, 5.0, 0.0, kvco_sign=1)
    assert not r["ok"] and "went from" in r["reason"]
    r = loop.correction(decay(4e-12), dv, 5.0, 0.0, kvco_sign=1)
    assert not r["ok"] and "too small" in r["reason"]


def test_correction_of_a_garbled_record_raises():
    e, dv = decay(60e-12), 0.02 * np.ones(11)
    with pytest.raises(ValueError):
        loop.correction(e[:4], dv[:4], 5.0, 0.0, 1)
    with pytest.raises(ValueError):
        loop.correction(np.r_[e[:5], np.nan, e[6:]], dv, 5.0, 0.0, 1)
    with pytest.raises(ValueError):
        loop.correction(e, dv[:-1], 5.0, 0.0, 1)
    with pytest.raises(ValueError):
        loop.correction(e, dv, 5.0, 0.0, 0)


def check_record(offset, dv_sign=1, ndiv=32):
    e = decay(offset, n=14)
    rec = record(e, np.full(14, 156), np.full(14, 8), ndiv=ndiv, cycles=14)
    t = rec["time"]
    rec["v(xpll.vctrl)"] = 0.35 + dv_sign * 0.02 * np.exp(-np.clip(t - 10.3e-9, 0, None) / 12e-9)
    return rec


def test_check_run_counts_and_corrects():
    r = loop.check_run(check_record(60e-12), VDD, 32, 5.0, 0.0, kvco=1.1e9)
    assert r["count_ok"] and list(r["counts"]) == [32] * 10
    assert r["correction"]["ok"]
    assert r["power_w"] == pytest.approx(VDD * 2e-3, rel=1e-6)
    assert not loop.check_run(check_record(60e-12, dv_sign=-1), VDD, 32, 5.0, 0.0, kvco=1.1e9)["correction"]["ok"]
    # a ring at 28 f_ref where 32 are asked
    assert not loop.check_run(check_record(60e-12, ndiv=28), VDD, 32, 5.0, 0.0, kvco=1.1e9)["count_ok"]


def test_check_run_too_short_raises():
    e = decay(60e-12, n=8)
    rec = record(e, np.full(8, 156), np.full(8, 8), cycles=8)
    with pytest.raises(ValueError):
        loop.check_run(rec, VDD, 32, 5.0, 0.0, kvco=1e9)


def test_settling_record_from_the_phase_has_spurs_and_no_power():
    e, f, lv = settled()
    rec = record(e, f, lv, beta=0.02, m=2)
    t = rec["time"]
    rec["v(xpll.div_ck)"] = np.where(t > 10.3e-9, F8 * (t - 10.3e-9), 0.0) \
        + 0.02 / (2 * math.pi) * np.sin(2 * math.pi * 2 * loop.FREF * t) * (t > 10.3e-9)
    del rec["v(clk_out)"], rec["i(vdd)"]
    r = loop.analyse(rec, VDD, 32, phase=True)
    assert r["locked"] and "power_w" not in r
    assert r["spurs"][2] == pytest.approx(20 * math.log10(0.01), abs=0.3)
    assert r["dv_mean"] == pytest.approx(0.01, abs=1e-9)


def test_fit_params_and_kvco():
    codes = {154: 8.02e9, 155: 8.01e9, 156: 8.0e9, 157: 7.99e9, 158: 7.98e9}
    ratio = {-0.08: 0.92, -0.04: 0.96, 0.0: 1.0, 0.04: 1.04, 0.08: 1.08, 0.16: 1.15}
    p, kvco = loop.fit_params(0.7, codes, ratio, 8.0e9)
    assert kvco == pytest.approx(8.0e9, rel=1e-9)          # 1 %/10 mV at 8 GHz: 8 GHz/V
    assert p["ring_c1"] == 154 and p["ring_f5"] == pytest.approx(7.98)
    assert p["ring_v1"] == pytest.approx(0.27) and p["ring_g6"] == 1.15
    with pytest.raises(common.SimError):
        loop.fit_params(0.7, {**codes, 158: 8.03e9}, ratio, 8.0e9)
    with pytest.raises(common.SimError):
        loop.fit_params(0.7, codes, {**ratio, 0.16: 1.0}, 8.0e9)
    with pytest.raises(common.SimError):
        loop.fit_params(0.7, {154: 8.02e9}, ratio, 8.0e9)


def test_phase_cells_take_out_their_transistor_cells():
    text = "* cells\n.subckt ota a b\nM1 a b\n.ends ota\n.subckt ring_core x y\nN1 x y\n.ends\n.subckt bias_cgm q\n.ends bias_cgm\n"
    out = loop.cells_without(text, ["ring_core"])
    assert ".subckt ota" in out and ".subckt bias_cgm" in out and "ring_core" not in out and "N1" not in out
    with pytest.raises(common.SimError):
        loop.cells_without(text, ["ring_core", "div2_iq"])


def test_coarse_band_held():
    t = np.linspace(0, 10e-9, 101)
    rec = {"time": t}
    for k in range(15):
        rec[f"v(t{k})"] = np.full_like(t, VDD if k < 5 else 0.0)
    assert loop.coarse_held(rec, VDD, 5, 2e-9)
    assert not loop.coarse_held(rec, VDD, 6, 2e-9)
    rec["v(t5)"] = np.where(t > 8e-9, VDD, 0.0)
    assert not loop.coarse_held(rec, VDD, 5, 2e-9)



def test_counts_follow_a_correcting_phase():
    # the clock's phase against the reference moves 100 ps in ten cycles (more than half a period)
    ref = 1e-9 + T * np.arange(11)
    k = np.arange(700)
    t0 = ref[0] - 2e-9 + 62e-12
    clk = t0 + k / (32 / T)
    clk = clk - 100e-12 * np.clip((clk - ref[0]) / (10 * T), 0, 1)
    assert list(loop.cycle_counts(ref, clk)) == [32] * 10


def test_check_run_counts_the_divider_through_a_slewing_phase():
    """A correction that moves the clock by about two output periods against the reference (the
    loop at 0.3 fF: 191 ps) still has N output cycles in each DIV_I cycle; a divider that counts
    N + 1 once is caught in that cycle."""
    from test_loop_bench import square
    rec = check_record(60e-12)
    t = rec["time"]
    release = 10.3e-9
    slew = 200e-12 * np.clip((t - release - T) / (8 * T), 0, 1)   # the clock runs ahead of its nominal
    ph = 2 * math.pi * 32 / T * (t + slew)
    rec["v(clk_out)"] = VDD / 2 * (1 + np.sin(ph))
    up = loop.measure.crossings(t, rec["v(clk_out)"], VDD / 2)
    first = np.nonzero(up > release + 0.5 * T)[0][0]

    def divi(extra_at=None):
        idx = first + 32 * np.arange(13)
        if extra_at is not None:
            idx[extra_at:] += 1
        idx = idx[idx < len(up)]
        return square(t, up[idx] + 30e-12, T / 2)

    rec["v(divi)"] = divi()
    r = loop.check_run(rec, VDD, 32, 5.0, 0.0, kvco=1.1e9)
    assert list(r["counts"]) == [32] * 10
    rec["v(divi)"] = divi(extra_at=6)
    r = loop.check_run(rec, VDD, 32, 5.0, 0.0, kvco=1.1e9)
    assert 33 in list(r["counts"]) and not r["count_ok"]
