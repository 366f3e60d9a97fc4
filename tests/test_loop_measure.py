import math

import numpy as np
import pytest

from qlk import measure

FREF = 250e6
TREF = 1 / FREF


def pm_clock(f0, beta, fm, cycles, theta=0.3):
    """Rising crossings of cos-like clock with phase 2 pi f0 t + beta sin(2 pi fm t + theta)."""
    k = np.arange(cycles, dtype=float)
    t = k / f0
    for _ in range(50):
        t = (k - beta / (2 * math.pi) * np.sin(2 * math.pi * fm * t + theta)) / f0
    return t


def second_order(k, wn, zeta):
    """Unit step response of a second-order low-pass, sampled at k."""
    wd = wn * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * k) * (np.cos(wd * k) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * k))


def test_crossings_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 + 0.3 * np.sin(2 * math.pi * 1e9 * t)
    up = measure.crossings(t, v, 0.35)
    down = measure.crossings(t, v, 0.35, rising=False)
    assert np.allclose(up, np.arange(1, 10) * 1e-9, atol=1e-15)
    assert np.allclose(down, np.arange(0, 10) * 1e-9 + 0.5e-9, atol=1e-15)


def test_phase_error_is_positive_when_the_divider_is_late():
    ref = np.arange(40) * TREF + 1e-9
    t, e = measure.phase_errors(ref, ref + 30e-12, TREF)
    assert len(e) == 40 and np.allclose(e, 30e-12)
    t, e = measure.phase_errors(ref + 30e-12, ref, TREF)
    assert np.allclose(e, -30e-12)


def test_phase_error_skips_reference_edges_without_a_divider():
    ref = np.arange(40) * TREF
    div = ref[10:] - 200e-12
    t, e = measure.phase_errors(ref, div, TREF)
    assert len(e) == 30 and t[0] == ref[10] and np.allclose(e, -200e-12)


@pytest.mark.parametrize("m", [1, 2, 4])
def test_sideband_of_a_known_phase_modulation(m):
    beta = 2e-3                                    # -60 dBc a sideband
    edges = pm_clock(8e9, beta, m * FREF, 32 * 32)
    s = measure.sidebands(edges, (1, 2, 4), FREF)
    assert s[m] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    for other in {1, 2, 4} - {m}:
        assert s[other] < -120


def test_sidebands_of_two_tones_are_told_apart():
    k = np.arange(28 * 32, dtype=float)          # whole reference cycles at N = 28
    t = k / 7e9
    for _ in range(50):
        t = (k - (1e-3 * np.sin(2 * math.pi * FREF * t) + 4e-3 * np.sin(2 * math.pi * 2 * FREF * t + 1))
             / (2 * math.pi)) / 7e9
    s = measure.sidebands(t, (1, 2, 4), FREF)
    assert s[1] == pytest.approx(20 * math.log10(0.5e-3), abs=0.1)
    assert s[2] == pytest.approx(20 * math.log10(2e-3), abs=0.1)
    assert s[2] - s[1] == pytest.approx(20 * math.log10(4), abs=0.1)


def test_lock_test_settled_and_ringing():
    rng = np.random.default_rng(1)
    settled = 5e-12 + rng.uniform(-10e-12, 10e-12, 60)
    levels = np.full(60, 8)
    assert measure.lock_test(settled, levels)[0]
    k = np.arange(60)
    ringing = 80e-12 * np.exp(-k / 200) * np.cos(2 * math.pi * k / 12)
    locked, spread = measure.lock_test(ringing, levels)
    assert not locked and spread > 100e-12


def test_lock_test_band_edge_in_both_orders():
    ramp = np.linspace(0, 24.9e-12, 32)
    levels = np.full(32, 8)
    assert measure.lock_test(ramp, levels)[0] and measure.lock_test(ramp[::-1], levels)[0]
    wide = np.linspace(0, 25.5e-12, 32)
    assert not measure.lock_test(wide, levels)[0] and not measure.lock_test(wide[::-1], levels)[0]
    assert measure.lock_test(wide[::-1], levels)[1] == pytest.approx(25.5e-12)


def test_lock_test_fails_on_a_level_change_in_the_window():
    e = np.zeros(50)
    lv = np.full(50, 7)
    assert measure.lock_test(e, lv)[0]
    lv[30] = 8
    assert not measure.lock_test(e, lv)[0]
    lv = np.full(50, 7)
    lv[-1] = 6
    assert not measure.lock_test(e, lv)[0]
    lv = np.full(50, 7)
    lv[10] = 8                                     # before the window
    assert measure.lock_test(e, lv)[0]


def test_average_over_eight_cycles():
    a = measure.averaged(np.arange(10.0), 8)
    assert np.allclose(a, [3.5, 4.5, 5.5])


def dense_settle(wn, zeta, band):
    k = np.linspace(0, 2000, 2_000_001)
    y = second_order(k, wn, zeta)
    return k[np.nonzero(np.abs(1 - y) > band)[0][-1]]


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_of_a_second_order_loop(sign):
    wn, zeta = 2 * math.pi / 100, 0.5
    k = np.arange(400)
    final = 7e-12
    phase = final + sign * 200e-12 * (1 - second_order(k, wn, zeta))
    r = measure.step_response(phase, n_avg=1, window=32)
    assert r["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.05)
    assert abs(r["settle_cycles"] - dense_settle(wn, zeta, 0.1)) <= 1
    assert r["final"] == pytest.approx(final, abs=0.05e-12)
    assert r["step"] == pytest.approx(sign * 200e-12, rel=1e-3)


def test_step_response_averaged_over_eight_cycles():
    wn, zeta = 2 * math.pi / 200, 0.7
    k = np.arange(600)
    phase = -150e-12 * (1 - second_order(k, wn, zeta))
    r = measure.step_response(phase, n_avg=8, window=32)
    os_exact = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert r["overshoot_pct"] == pytest.approx(os_exact, abs=0.05)
    assert abs(r["settle_cycles"] - (dense_settle(wn, zeta, 0.1) + 3.5)) <= 2


def test_step_response_without_overshoot():
    k = np.arange(100)
    phase = 200e-12 * np.exp(-k / 4)
    r = measure.step_response(phase, n_avg=8, window=32)
    assert r["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert 8 <= r["settle_cycles"] <= 20


def test_relative_difference_and_figure_of_merit():
    assert measure.relative_pct(12.0, 10.0) == pytest.approx(20.0)
    assert measure.relative_pct(8.0, 10.0) == pytest.approx(20.0)
    assert measure.relative_pct(10.0, 8.0) == pytest.approx(25.0)
    assert measure.fom_db(1e-12, 1e-3) == pytest.approx(-240.0)
    assert measure.fom_db(2e-12, 1.393e-3) == pytest.approx(-240 + 20 * math.log10(2) + 10 * math.log10(1.393))


def test_mean_over_an_uneven_grid():
    t = np.sort(np.r_[0, np.random.default_rng(2).uniform(0, 8e-9, 3000), 8e-9])
    v = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 1e9 * t)
    assert measure.mean_over(t, v, 1e-9, 7e-9) == pytest.approx(1e-3, rel=1e-4)
    assert measure.mean_over(t, np.where(t < 4e-9, 1.0, 3.0), 2e-9, 6e-9) == pytest.approx(2.0, rel=1e-2)
    with pytest.raises(ValueError):
        measure.mean_over(t, v, 7e-9, 9e-9)


def test_code_from_logic_lines():
    t = np.array([0.0, 1.0, 2.0])
    b0 = np.array([0.7, 0.7, 0.0])
    b1 = np.array([0.0, 0.7, 0.7])
    assert list(measure.code(t, [b0, b1], [0.0, 1.0, 2.0], 0.7)) == [1, 3, 2]
    with pytest.raises(ValueError):
        measure.code(t, [b0, b1], [0.5], 0.7)


def test_missing_and_garbled_records_raise():
    t = np.linspace(0, 1e-9, 100)
    v = np.sin(2 * math.pi * 3e9 * t)
    with pytest.raises(ValueError):
        measure.crossings(t[:2], v[:2], 0)
    with pytest.raises(ValueError):
        measure.crossings(t, v[:-1], 0)
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        measure.crossings(t, bad, 0)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v, 0)
    with pytest.raises(ValueError):
        measure.phase_errors([], [1e-9], TREF)
    with pytest.raises(ValueError):
        measure.phase_errors([0, 4e-9], [2e-9], TREF)
    with pytest.raises(ValueError):
        measure.sidebands(np.arange(8) * 1e-10, (1,), FREF)
    with pytest.raises(ValueError):
        measure.lock_test(np.zeros(20), np.zeros(20))
    with pytest.raises(ValueError):
        measure.step_response(np.zeros(100))
    with pytest.raises(ValueError):
        measure.step_response(np.r_[np.nan, np.zeros(99)])
    with pytest.raises(ValueError):
        measure.relative_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        measure.fom_db(0.0, 1e-3)
