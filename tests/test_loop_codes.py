import math

import pytest

from qlk import common, loop, ring


# a ring that slows 6.5 % a band and 0.1 % a fine code, the second half of the bank a little
# weaker (not binary): f(coarse, fine)
def fake_f(c, k, f0=8.0e9):
    return f0 / 1.065 ** c / (1 + 0.001 * k - 0.00002 * max(0, k - 128))


@pytest.fixture
def fake_ring(monkeypatch):
    runs = []

    def simulate(env, points, tag, temp=None, **kw):
        runs.extend((c, k) for c, k, _ in points)
        return [{"f": fake_f(c, k)} for c, k, dv in points]

    monkeypatch.setattr(ring, "simulate", simulate)
    return runs


ENV = type("Env", (), {"process": "ss", "corner": "ss"})()


@pytest.mark.parametrize("ftarget", [7.0e9, 6.52e9, 5.0e9, 7.9e9, 8.2e9, 3.3e9, 2.5e9])
def test_band_search_gives_the_full_tables_codes(fake_ring, ftarget):
    full = ring.search(ENV, ftarget, {c: fake_f(c, 128) for c in range(16)})
    fake_ring.clear()
    r = loop.band_search(ENV, ftarget)
    assert (r["coarse"], r["fine"]) == (full["coarse"], full["fine"])
    assert r["f"] == pytest.approx(fake_f(r["coarse"], r["fine"]))
    # three bands about the guess and one or two more where it is a band or two off, not sixteen
    assert len({c for c, k in fake_ring if k == 128}) <= 5


def test_band_search_far_from_its_guess(fake_ring):
    # a guess wrong by several bands still ends on the full table's codes
    for f0 in (5.0e9, 12.0e9):
        loop.BAND0_HZ["zz"] = f0
        env = type("Env", (), {"process": "zz", "corner": "zz"})()
        full = ring.search(env, 7.0e9, {c: fake_f(c, 128) for c in range(16)})
        r = loop.band_search(env, 7.0e9)
        assert (r["coarse"], r["fine"]) == (full["coarse"], full["fine"])
    del loop.BAND0_HZ["zz"]


def test_next_bands():
    f = {1: 7.45e9, 2: 6.99e9, 3: 6.54e9}
    assert loop.next_bands(f, 7.0e9) == [0]
    assert loop.next_bands({**f, 0: 7.97e9}, 7.0e9) == []
    assert loop.next_bands(f, 6.0e9) == [4]
    assert loop.next_bands(f, 9.0e9) == [0]
    assert loop.next_bands({0: 7.9e9, 1: 7.4e9}, 9.0e9) == []       # band 0 short: the search takes it
    assert loop.next_bands({14: 3.2e9, 15: 3.0e9}, 2.0e9) == []     # band 15 reaches it
    # a ring that speeds up with the band: no search on part of the table
    assert loop.next_bands({1: 7.0e9, 2: 7.2e9}, 7.1e9) is None
    assert loop.band_guess("tt", 8.0e9) == 5 and loop.band_guess("ss", 7.0e9) == 1
    assert loop.band_guess("ff", 1e9) == 15 and loop.band_guess("tt", 20e9) == 0


def test_band_search_onto_a_band_not_measured_takes_the_full_table(fake_ring, monkeypatch):
    # a re-centring two bands on finds NaN at fine 128 there: the search runs on every band
    calls = []
    real = ring.search

    def search(env, ftarget, table, temp=None, tag="t"):
        calls.append(sum(not math.isnan(v) for v in table.values()))
        if len(calls) == 1:
            raise common.SimError("no bracket")
        return real(env, ftarget, table, temp, tag)

    monkeypatch.setattr(ring, "search", search)
    monkeypatch.setattr(ring, "band_table", lambda env: {c: fake_f(c, 128) for c in range(16)})
    r = loop.band_search(ENV, 7.0e9)
    assert calls[0] <= 4 and calls[1] == 16
    assert (r["coarse"], r["fine"]) == (real(ENV, 7.0e9, {c: fake_f(c, 128) for c in range(16)})["coarse"],
                                        real(ENV, 7.0e9, {c: fake_f(c, 128) for c in range(16)})["fine"])


def test_fit_runs_its_nine_points_side_by_side(monkeypatch):
    from qlk import model
    calls = []

    def ring_f(env, coarse, fine, dv=0.0, temp=None):
        calls.append((coarse, fine, dv))
        return fake_f(coarse, fine) * (1 + 0.12 * dv)

    monkeypatch.setattr(model, "ring_f", ring_f)
    env = type("Env", (), {"vdd": 0.7})()
    f0 = fake_f(1, 168)
    fit, kvco = loop.ring_fit(env, 1, 168, f0)
    assert sorted(calls) == sorted([(1, k, 0.0) for k in (166, 167, 169, 170)] + [(1, 168, dv) for dv in loop.FIT_DV])
    # each result in its place: codes in order, VCTRL points as ratios to the preset's
    assert [fit[f"ring_c{i}"] for i in range(1, 6)] == [166, 167, 168, 169, 170]
    assert [fit[f"ring_f{i}"] for i in range(1, 6)] == pytest.approx([fake_f(1, k) / 1e9 for k in range(166, 171)])
    assert fit["ring_v1"] == pytest.approx(0.35 - 0.08) and fit["ring_g1"] == pytest.approx(1 - 0.12 * 0.08)
    assert fit["ring_g6"] == pytest.approx(1 + 0.12 * 0.16) and fit["ring_g3"] == 1.0
    assert kvco == pytest.approx(0.12 * f0, rel=1e-9)
