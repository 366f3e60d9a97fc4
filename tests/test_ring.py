import math
import re
import time
from types import SimpleNamespace

import numpy as np
import pytest

from qlk import common, ring

VDD = 0.7
A = 0.16 / 255          # period grows by 0.063 % a fine LSB: span 16 %
F_BAND0 = 11.0e9        # band 0 at fine 0


def make_env(tmp_path, temp=25.0, corner="tt"):
    return SimpleNamespace(header=tmp_path / f"h_{corner}_{temp}", netlist=tmp_path / "c", corner=corner,
                           process=corner, temp=temp, vdd=VDD, dir=tmp_path)


@pytest.fixture(autouse=True)
def fresh_caches(monkeypatch):
    monkeypatch.setattr(ring, "_tables", {})
    monkeypatch.setattr(ring, "_seen", {})
    monkeypatch.setattr(ring, "_vbn_dc", {})
    monkeypatch.setattr(ring, "_levels", {})


class Ring:
    """A ring whose period is linear in the fine code, so the bench's interpolation is exact."""

    def __init__(self, env, steps=None, kv=0.125, tc=-2e-4, carry=None):
        self.env = env
        self.steps = steps or [0.06] * 15      # fractional drop of each coarse step
        self.kv, self.tc, self.carry = kv, tc, carry or {}
        self.tags = []

    def f(self, coarse, fine, dv=0.0, temp=None):
        t = self.env.temp if temp is None else temp
        f0 = F_BAND0 * math.prod(1 - s for s in self.steps[:int(coarse)])
        fine_eff = fine + sum(d for k, d in self.carry.items() if fine > k)
        return f0 / (1 + A * fine_eff) * (1 + self.kv * dv) * (1 + self.tc * (t - self.env.temp))

    def fine_for(self, coarse, ftarget, temp=None):
        f128 = self.f(coarse, 128, temp=temp)
        return ((1 + A * 128) * f128 / ftarget - 1) / A

    def simulate(self, env, points, tag, temp=None, power=False, _longer=None, one_deck=False, sized=None):
        self.tags.append(tag)
        out = []
        for c, fine, dv in points:
            r = {"f": self.f(c, fine, dv, temp), "duty": 0.493, "vsn": 0.15, "vsn_ripple": 0.014}
            if power:
                r.update(p_ring=1.25e-3, p_buf=0.4e-3, rise=14e-12, fall=16e-12)
            out.append(r)
        return out


def run_main(ring_model, monkeypatch, capsys):
    monkeypatch.setattr(ring, "simulate", ring_model.simulate)
    assert ring.main(ring_model.env, None) == 0
    return common.parse_meas(capsys.readouterr().out)


def test_main_band_choice_fine_position_and_figures(tmp_path, monkeypatch, capsys):
    # a scratch corner: every row at its temperature
    model = Ring(make_env(tmp_path, corner="x_cross"))
    out = run_main(model, monkeypatch, capsys)
    for name, ft in (("7g0", 7.0e9), ("8g0", 8.0e9)):
        x = model.fine_for(int(out[f"coarse_{name}"]), ft)
        assert ring.FINE_LO <= round(x) <= ring.FINE_HI
        assert out[f"fine_pos_{name}"] == pytest.approx(x / 255, abs=1e-4)
        assert out[f"fine_{name}"] == round(x)
    c8, f8 = int(out["coarse_8g0"]), int(out["fine_8g0"])
    assert out["kvco_ghz_per_v"] == pytest.approx(model.f(c8, f8) * 0.125 / 1e9, abs=1e-4)
    assert out["coarse_step_max_pct"] == pytest.approx(6.0)
    assert out["coarse_coverage"] == pytest.approx(1 / 0.94 ** 15, abs=1e-4)
    assert out["fine_span_pct"] == pytest.approx(16.0, abs=1e-3)
    assert out["fine_rule_margin_pct"] == pytest.approx(16.0 - 2 * 6.0 - 3.0, abs=1e-3)
    assert out["vsn_mv"] == pytest.approx(150.0)
    assert out["vsn_ripple_mv"] == pytest.approx(14.0)
    assert out["fine_lsb_pct_8g0"] == pytest.approx(16.0 / 255, abs=1e-4)
    assert out["ring_power_mw"] == pytest.approx(1.25)
    assert out["out_buf_power_mw"] == pytest.approx(0.4)
    assert out["clk_out_rise_ps"] == pytest.approx(14.0)
    assert out["clk_out_fall_ps"] == pytest.approx(16.0)
    assert out["duty_8g0_pct"] == pytest.approx(49.3)


def test_search_recentres_from_the_first_band_reached(tmp_path, monkeypatch):
    model = Ring(make_env(tmp_path))
    monkeypatch.setattr(ring, "simulate", model.simulate)
    table = ring.band_table(model.env)
    # 8.0 GHz: band 3 is the slowest that reaches it at fine 128, but needs fine 226 there
    assert table[3] >= 8.0e9 > table[4]
    assert model.fine_for(3, 8.0e9) > ring.FINE_HI
    r = ring.search(model.env, 8.0e9, table, tag="s8")
    assert (r["coarse"], r["fine"]) == (4, round(model.fine_for(4, 8.0e9)))
    assert r["fine_pos"] == pytest.approx(model.fine_for(4, 8.0e9) / 255, abs=1e-5)


def test_search_stays_on_the_last_band(tmp_path, monkeypatch):
    model = Ring(make_env(tmp_path))
    monkeypatch.setattr(ring, "simulate", model.simulate)
    table = ring.band_table(model.env)
    r = ring.search(model.env, 3.8e9, table, tag="s38")
    assert r["coarse"] == 15 and r["fine"] > ring.FINE_HI
    assert r["fine_pos"] == pytest.approx(model.fine_for(15, 3.8e9) / 255, abs=1e-5)


def test_search_reports_the_end_when_no_band_reaches(tmp_path, monkeypatch):
    model = Ring(make_env(tmp_path))
    monkeypatch.setattr(ring, "simulate", model.simulate)
    table = ring.band_table(model.env)
    assert ring.search(model.env, 14e9, table, tag="fast")["fine_pos"] == 0.0
    assert ring.search(model.env, 3.0e9, table, tag="slow")["fine_pos"] == 1.0


@pytest.mark.parametrize("big", [2, 12])
def test_coarse_step_max_and_min_pick_the_worst_in_either_place(tmp_path, monkeypatch, capsys, big):
    steps = [0.06] * 15
    steps[big] = 0.075
    steps[14 - big] = 0.05
    out = run_main(Ring(make_env(tmp_path), steps=steps), monkeypatch, capsys)
    assert out["coarse_step_max_pct"] == pytest.approx(7.5)
    assert out["coarse_step_min_pct"] == pytest.approx(5.0)
    assert out["fine_rule_margin_pct"] == pytest.approx(out["fine_span_pct"] - 15.0 - 3.0, abs=1e-3)


@pytest.mark.parametrize("bad", [63, 191])
def test_fine_carry_min_finds_a_backward_carry(tmp_path, monkeypatch, capsys, bad):
    # capacitance lost above code `bad`: the carry bad -> bad + 1 steps 2 LSB the wrong way
    model = Ring(make_env(tmp_path), carry={bad: -3.0})
    out = run_main(model, monkeypatch, capsys)
    c8 = int(out["coarse_8g0"])
    lsb = (model.f(c8, 0) - model.f(c8, 255)) / 255
    expect = (model.f(c8, bad) - model.f(c8, bad + 1)) / lsb
    assert expect < -1.5
    assert out["fine_carry_min_lsb"] == pytest.approx(expect, abs=1e-3)


def test_fine_carry_of_a_good_bank_is_about_one_lsb(tmp_path, monkeypatch, capsys):
    out = run_main(Ring(make_env(tmp_path)), monkeypatch, capsys)
    assert 0.8 < out["fine_carry_min_lsb"] < 1.2


@pytest.mark.parametrize("temp,other", [(0.0, 100.0), (100.0, 0.0)])
def test_drift_and_hold_at_the_other_temperature_end(tmp_path, monkeypatch, capsys, temp, other):
    model = Ring(make_env(tmp_path, temp=temp), tc=-2e-4)
    out = run_main(model, monkeypatch, capsys)
    for name, ft in (("7g0", 7.0e9), ("8g0", 8.0e9)):
        assert out[f"drift_pct_per_c_{name}"] == pytest.approx(-0.02, abs=1e-6)
        c = int(out[f"coarse_{name}"])
        x = model.fine_for(c, ft, temp=other)
        assert out[f"fine_pos_hold_{name}"] == pytest.approx(x / 255, abs=1e-4)
    # the ring slows when hot: holding the target needs less capacitance at 100 C
    hotter = out["fine_pos_hold_8g0"] < out["fine_pos_8g0"]
    assert hotter == (other > temp)


def test_a_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    model = Ring(make_env(tmp_path, corner="x_cross"))

    def failing(env, points, tag, temp=None, power=False, _longer=None, one_deck=False, sized=None):
        if tag == "kvco":
            raise common.SimError("kvco run stopped")
        return model.simulate(env, points, tag, temp, power)

    monkeypatch.setattr(ring, "simulate", failing)
    with pytest.raises(common.SimError):
        ring.main(model.env, None)
    assert capsys.readouterr().out == ""


def test_fine_code_outside_the_band_clamps_to_the_ends(tmp_path):
    env = make_env(tmp_path)
    known = {0: 8.4e9, 128: 7.6e9, 255: 7.1e9}
    assert ring._solve_fine(env, 5, 8.5e9, None, dict(known), "t")[0] == 0.0
    assert ring._solve_fine(env, 5, 7.0e9, None, dict(known), "t")[0] == 255.0


def square(f, duty, rise, fall, tstop, dt, t0=0.0, vdd=VDD):
    """A trapezoid clock: rising edge (0-100 %) starts at t0 + k/f."""
    t = np.arange(0.0, tstop, dt)
    ph = np.mod(t - t0, 1 / f)
    high = duty / f                                 # 50 % to 50 %
    r0, f0 = -rise / 2, high - fall / 2             # edge starts, relative to the 50 % rise
    ph = np.where(ph > 1 / f - rise / 2, ph - 1 / f, ph)
    v = np.clip((ph - r0) / rise, 0, 1) * np.clip(1 - (ph - f0) / fall, 0, 1)
    return t, v * vdd


def test_crossings_of_a_sine_both_senses():
    f = 5e9
    t = np.linspace(0, 1e-9, 20001)
    up, dn = ring._crossings(t, 0.35 + 0.3 * np.sin(2 * np.pi * f * t + 0.1), 0.35)
    assert np.diff(up) == pytest.approx(np.full(len(up) - 1, 1 / f), abs=1e-15)
    # the sine rises through its middle at phase 0 (mod 2 pi)
    assert (2 * np.pi * f * up[0] + 0.1) % (2 * np.pi) == pytest.approx(0, abs=1e-5)
    assert (2 * np.pi * f * dn[0] + 0.1) % (2 * np.pi) == pytest.approx(np.pi, abs=1e-5)


def write_ring_data(path, columns, tstop, dt):
    t = np.arange(0.0, tstop, dt)
    cols = [t] + [c(t) for c in columns]
    np.savetxt(path, np.column_stack(cols), header=" ".join(["time"] + [f"v{i}" for i in range(len(columns))]),
               comments="")


def test_simulate_counts_frequency_duty_edges_and_power(tmp_path, monkeypatch):
    env = make_env(tmp_path)
    env.process = "tt"
    monkeypatch.setattr(ring, "vbn_dc", lambda env, temp=None: 0.33)
    monkeypatch.setattr(ring, "bias_levels", lambda env, temp=None, dv=0.0: {"vd": 0.35, "ga": 0.41})
    spec = [(8.0e9, 0.30, 10e-12, 20e-12), (7.3e9, 0.55, 6e-12, 6e-12)]
    sag = [(0.150, 0.012), (0.120, 0.020)]          # vsn: mean and peak-to-peak over a cycle

    decks = {}

    def fake(text, folder, name, tstop=None, **kw):
        # one point a deck, each deck its own files
        assert text.count(" out_buf\n") == 1 and "Vbn0 vbn0 0 0.330000" in text
        assert "v(xr0.vd)=0.350000" in text and "v(xr0.ga)=0.410000" in text
        assert "Vc0 vc0 0 0.350000" in text
        decks[name] = text
        k = int(name.rsplit("_", 1)[1])
        (f, duty, rise, fall), (mean, pp) = spec[k], sag[k]
        cols = [lambda t: square(f, duty, rise, fall, tstop, 0.2e-12, t0=0.3e-9)[1][:len(t)],
                lambda t: mean + pp / 2 * np.sin(2 * np.pi * 3 * f * t),
                lambda t: np.full(len(t), -2.0e-3), lambda t: np.full(len(t), -0.5e-3)]
        write_ring_data(tmp_path / f"{name}.dat", cols, tstop, 0.2e-12)
        return ""

    monkeypatch.setattr(common, "run_ngspice", fake)
    res = ring.simulate(env, [(6, 128, 0.0), (7, 128, 0.0)], "unit", power=True)
    assert sorted(decks) == ["ring_unit_0", "ring_unit_1"]
    assert "Vt0_5 t0_5 0 {vdd}" in decks["ring_unit_0"] and "Vt0_6 t0_6 0 {0}" in decks["ring_unit_0"]
    assert "Vt0_6 t0_6 0 {vdd}" in decks["ring_unit_1"]
    # both keep the step of the pair, as in one deck; the slower band runs longer
    tran = {n: next(l for l in d.splitlines() if l.startswith(".tran")).split() for n, d in decks.items()}
    assert tran["ring_unit_0"][1] == tran["ring_unit_1"][1] == tran["ring_unit_0"][4]
    assert float(tran["ring_unit_1"][2]) > float(tran["ring_unit_0"][2])
    for r, (f, duty, rise, fall) in zip(res, spec):
        assert r["f"] == pytest.approx(f, rel=1e-5)
        assert r["duty"] == pytest.approx(duty, abs=2e-4)
        assert r["rise"] == pytest.approx(0.8 * rise, abs=0.05e-12)
        assert r["fall"] == pytest.approx(0.8 * fall, abs=0.05e-12)
        assert r["p_ring"] == pytest.approx(2.0e-3 * VDD)
        assert r["p_buf"] == pytest.approx(0.5e-3 * VDD)
    for r, (mean, pp) in zip(res, sag):
        assert r["vsn"] == pytest.approx(mean, abs=0.2e-3)
        assert r["vsn_ripple"] == pytest.approx(pp, rel=2e-3)


def test_simulate_raises_when_the_count_does_not_fit(tmp_path, monkeypatch):
    env = make_env(tmp_path)
    monkeypatch.setattr(ring, "vbn_dc", lambda env, temp=None: 0.33)
    monkeypatch.setattr(ring, "bias_levels", lambda env, temp=None, dv=0.0: {"vd": 0.35})
    calls = []

    def fake(text, folder, name, tstop=None, **kw):
        calls.append(tstop)
        # a ring at a fifth of the expected frequency: too few crossings, even twice as long
        write_ring_data(tmp_path / f"{name}.dat",
                        [lambda t: square(1.5e9, 0.5, 10e-12, 10e-12, tstop, 0.5e-12)[1][:len(t)]], tstop, 0.5e-12)
        return ""

    monkeypatch.setattr(common, "run_ngspice", fake)
    with pytest.raises(common.SimError, match="rising"):
        ring.simulate(env, [(8, 128, 0.0)], "slow")
    assert len(calls) == 2 and calls[1] == pytest.approx(2 * calls[0], rel=1e-3)


@pytest.mark.parametrize("log,ok", [("vbn0 = 3.3e-01\nTotal analysis time\n", True),
                                    ("vbn0 = 1.0e-02\nTotal analysis time\n", False),
                                    ("vbn0 = failed\nTotal analysis time\n", False),
                                    ("Total analysis time\n", False)])
def test_vbn_dc_accepts_only_a_running_bias(tmp_path, monkeypatch, log, ok):
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    env = make_env(tmp_path)
    if ok:
        assert ring.vbn_dc(env) == pytest.approx(0.33)
    else:
        with pytest.raises(common.SimError):
            ring.vbn_dc(env)


def test_ripple_is_the_largest_swing_within_one_cycle_not_the_drift():
    f = 8e9
    t = np.arange(0, 10 / f, 1e-14)
    # a 10 mV sawtooth a cycle, one cycle of 16 mV, riding on a 40 mV drift over the record
    saw = 0.010 * np.mod(t * f, 1.0)
    saw[(t >= 4 / f) & (t < 5 / f)] *= 1.6
    v = 0.15 + saw + 0.040 * t / t[-1]
    mean, pp = ring.ripple(t, v, f)
    assert pp == pytest.approx(0.016 + 0.004, abs=2e-4)
    assert mean == pytest.approx(0.15 + 0.0053 + 0.020, abs=3e-4)


@pytest.mark.parametrize("n,f", [(1, 8e9), (50, 8e9), (1000, 0.0)])
def test_ripple_of_a_record_shorter_than_a_cycle_raises(n, f):
    t = np.linspace(0, 50e-12, n)
    with pytest.raises(common.SimError):
        ring.ripple(t, np.zeros(n), f)


@pytest.mark.parametrize("steps", [[6.0, 6.8, 5.9], [6.8, 5.9, 6.0]])
def test_rule_margin_takes_the_largest_step_in_either_place(steps):
    assert ring.rule_margin(16.13, steps) == pytest.approx(16.13 - 13.6 - 3.0)
    assert ring.rule_margin(16.13, steps) < 0


@pytest.mark.parametrize("span,steps", [(16.0, []), (None, [6.0]), (16.0, [6.0, float("nan")])])
def test_rule_margin_of_garbled_figures_raises(span, steps):
    with pytest.raises(ValueError):
        ring.rule_margin(span, steps)


def test_vref_lf_is_the_divider_value():
    assert ring.vref_lf(0.7) == pytest.approx(0.35)
    assert ring.vref_lf(0.665, rp=3.0, rn=1.0) == pytest.approx(0.16625)
    assert ring.vref_lf(0.735, rp=1.0, rn=3.0) == pytest.approx(0.55125)
    with pytest.raises(ValueError):
        ring.vref_lf(0.7, rp=0.0)


def test_presets_cross_the_vdd_capacitors_on_a_supply_ramp(tmp_path, monkeypatch):
    env = make_env(tmp_path)
    monkeypatch.setattr(ring, "bias_levels", lambda env, temp=None, dv=0.0: {"vd": 0.35, "ga": 0.41, "gb": 0.40})
    steady = ring.presets(env, "xpll.xvco.xring")
    assert steady == ["v(xpll.xvco.xring.vd)=0.350000", "v(xpll.xvco.xring.ga)=0.410000",
                      "v(xpll.xvco.xring.gb)=0.400000"]
    ramp = ring.presets(env, "x.xring", vdd_at_start=0.0)
    assert ramp == ["v(x.xring.vd)=0.350000", "v(x.xring.ga)=-0.290000", "v(x.xring.gb)=-0.300000"]


@pytest.mark.parametrize("log", ["vd0 = 3.5e-01\nTotal analysis time\n", "Total analysis time\n"])
def test_bias_levels_need_every_node(tmp_path, monkeypatch, log):
    monkeypatch.setattr(ring, "vbn_dc", lambda env, temp=None: 0.33)
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.SimError):
        ring.bias_levels(make_env(tmp_path))


def test_search_bounces_back_and_stops_after_two_moves_as_the_logic(tmp_path, monkeypatch):
    # 12 % steps, wider than the re-centring window: above it on band 3, below it on band 4
    model = Ring(make_env(tmp_path), steps=[0.12] * 15)
    monkeypatch.setattr(ring, "simulate", model.simulate)
    table = ring.band_table(model.env)
    target = table[3] * 0.955
    assert table[4] < target
    assert model.fine_for(3, target) > ring.FINE_HI and model.fine_for(4, target) < ring.FINE_LO
    r = ring.search(model.env, target, table, tag="bounce")
    assert (r["coarse"], r["fine"]) == (3, round(model.fine_for(3, target)))


def test_together_takes_steps_from_the_runs_before_it_not_beside_it(tmp_path):
    env = make_env(tmp_path)
    ring._seen[("tt", None, 5, 100)] = 8.0e9

    def finished_beside():
        ring._seen[("tt", None, 5, 100)] = 9.0e9      # as a run beside records its count
        return None

    def later():
        time.sleep(0.05)
        return ring._guess(env, 5, 100)

    _, bounds = ring.together([finished_beside, later])
    assert bounds == pytest.approx((0.95 * 8.0e9, 1.05 * 8.0e9))
    assert ring._guess(env, 5, 100) == pytest.approx((0.95 * 9.0e9, 1.05 * 9.0e9))


def test_decks_and_results_do_not_depend_on_runs_at_once(tmp_path, monkeypatch):
    model = Ring(make_env(tmp_path))
    monkeypatch.setattr(ring, "vbn_dc", lambda env, temp=None: 0.33)
    monkeypatch.setattr(ring, "bias_levels", lambda env, temp=None, dv=0.0: {"vd": 0.35})

    def fake(text, folder, name, tstop=None, **kw):
        c, f, dv = re.search(r"coarse (\d+), fine (\d+), dvctrl ([-+.\d]+)", text).groups()
        fr = model.f(int(c), int(f), float(dv))
        time.sleep(0.002 * ((int(f) + int(c)) % 5))     # runs end in a shuffled order
        decks[name] = text
        write_ring_data(tmp_path / f"{name}.dat",
                        [lambda t: square(fr, 0.5, 20e-12, 20e-12, tstop, 2e-12)[1][:len(t)],
                         lambda t: np.full(len(t), 0.15)], tstop, 2e-12)
        return ""

    monkeypatch.setattr(common, "run_ngspice", fake)
    seen = []
    for runs in (1, 3):
        decks = {}
        ring._seen.clear()
        ring._tables.clear()
        before = common.PARALLEL_RUNS
        common.set_parallel_runs(runs)
        try:
            table = ring.band_table(model.env)
            found = ring.together([lambda ft=ft: ring.search(model.env, ft, table, tag=f"s{ft:.0e}")
                                   for ft in (7.0e9, 8.0e9)])
        finally:
            common.set_parallel_runs(before)
        seen.append((dict(decks), table, [(r["coarse"], r["fine"], r["fine_pos"]) for r in found]))
    assert seen[0] == seen[1]
    assert len(seen[0][0]) >= 20


def test_one_deck_keeps_a_difference_on_one_time_grid(tmp_path, monkeypatch):
    env = make_env(tmp_path)
    monkeypatch.setattr(ring, "vbn_dc", lambda env, temp=None: 0.33)
    monkeypatch.setattr(ring, "bias_levels", lambda env, temp=None, dv=0.0: {"vd": 0.35})
    freqs = [7.9e9, 8.1e9]
    decks = {}

    def fake(text, folder, name, tstop=None, **kw):
        decks[name] = text
        cols = [lambda t, f=f: square(f, 0.5, 20e-12, 20e-12, tstop, 2e-12)[1][:len(t)] for f in freqs]
        cols += [lambda t: np.full(len(t), 0.15)] * 2
        write_ring_data(tmp_path / f"{name}.dat", cols, tstop, 2e-12)
        return ""

    monkeypatch.setattr(common, "run_ngspice", fake)
    res = ring.simulate(env, [(5, 100, -0.025), (5, 100, 0.025)], "kv", one_deck=True)
    assert list(decks) == ["ring_kv"]
    assert "Vc0 vc0 0 0.325000" in decks["ring_kv"] and "Vc1 vc1 0 0.375000" in decks["ring_kv"]
    assert [r["f"] for r in res] == pytest.approx(freqs, rel=1e-5)


def test_corner_temp_reads_the_corners_own_temperature(tmp_path):
    from qlk import ring
    lim = tmp_path / "limits.toml"
    lim.write_text('[[corner]]\nname = "tt"\ntemp = 25\n\n[[corner]]\nname = "ss"\ntemp = 100\n')
    assert ring.corner_temp("ss", lim) == 100.0
    assert ring.corner_temp("tt", lim) == 25.0
    assert ring.corner_temp("x_cross", lim) is None


def test_corner_temp_fails_on_a_missing_or_garbled_file(tmp_path):
    from qlk import common, ring
    with pytest.raises(common.SimError):
        ring.corner_temp("tt", tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]\nname = ")
    with pytest.raises(common.SimError):
        ring.corner_temp("tt", bad)


@pytest.mark.parametrize("corner,temp,full,holds", [("tt", 100.0, False, True), ("tt", 25.0, True, False),
                                                     ("ss", 100.0, True, True), ("ff", 0.0, True, True),
                                                     ("x_cross", 25.0, True, True)])
def test_a_temperature_end_leaves_out_the_corners_own_rows(tmp_path, monkeypatch, capsys, corner, temp, full, holds):
    model = Ring(make_env(tmp_path, temp=temp, corner=corner))
    out = run_main(model, monkeypatch, capsys)
    assert "fine_pos_8g0" in out and "coarse_8g0" in out
    for name in ("fine_carry_min_lsb", "ring_power_mw", "fine_span_pct", "coarse_step_max_pct"):
        assert (name in out) == full
    # the range, Kvco and hold rows are stated at 0 and 100 C: a run at 25 C runs none of them
    for name in ("fine_pos_hold_7g0", "fine_pos_hold_8g0", "drift_pct_per_c_7g0", "fine_pos_7g0", "kvco_ghz_per_v"):
        assert (name in out) == holds
    assert any(t.startswith("hold") for t in model.tags) == holds
    assert any(t.startswith("7g0") for t in model.tags) == holds
    assert ("kvco" in model.tags) == holds


@pytest.mark.parametrize("folder,temp,kind", [("ss", 100.0, "corner"), ("ss_temp_100", 100.0, "stated"),
                                              ("ss_temp_0", 0.0, "stated"), ("ss_temp_0", 100.0, None),
                                              ("ring_ss_100.0", 100.0, None), ("tt", 100.0, None),
                                              ("ss_temp_x", 100.0, None), ("ss_temp_100_b", 100.0, None)])
def test_point_reads_signoffs_folder(tmp_path, folder, temp, kind):
    env = make_env(tmp_path, temp=temp, corner="ss")
    env.dir = tmp_path / folder
    assert ring.point(env) == kind


@pytest.mark.parametrize("corner,temp,folder,full,holds", [("ss", 100.0, "ss", True, False),
                                                            ("ss", 100.0, "ss_temp_100", False, True),
                                                            ("ff", 0.0, "ff", True, False),
                                                            ("ff", 0.0, "ff_temp_0", False, True),
                                                            ("ff", 100.0, "ff_temp_100", False, True),
                                                            ("tt", 25.0, "tt", True, False)])
def test_the_corners_own_point_and_its_stated_twin_split_the_rows(tmp_path, monkeypatch, capsys, corner, temp,
                                                                   folder, full, holds):
    env = make_env(tmp_path, temp=temp, corner=corner)
    env.dir = tmp_path / folder
    model = Ring(env)
    out = run_main(model, monkeypatch, capsys)
    assert "fine_pos_8g0" in out and "coarse_8g0" in out
    for name in ("fine_carry_min_lsb", "ring_power_mw", "fine_span_pct", "coarse_step_max_pct", "coarse_coverage"):
        assert (name in out) == full
    for name in ("fine_pos_hold_7g0", "fine_pos_hold_8g0", "drift_pct_per_c_8g0", "fine_pos_7g0", "kvco_ghz_per_v"):
        assert (name in out) == holds
    assert ("kvco" in model.tags) == holds
    assert ("carries" in model.tags) == full
    # the whole table in its two halves, else a few bands about the targets
    assert ({"bands0", "bands8"} <= set(model.tags)) == full
    assert any(t.startswith("bands_") for t in model.tags) == (not full)


def test_curve_puts_the_fine_banks_period_on_every_band():
    # the same added period a code: a larger share of the fast band's period
    for c in (0, 15):
        assert ring._curve(c, 0) > ring._curve(c, 128) > ring._curve(c, 255)
    span = {c: 1 / ring._curve(c, 255) - 1 / ring._curve(c, 0) for c in (0, 7, 15)}
    assert span[0] == pytest.approx(span[15], rel=1e-9) == pytest.approx(span[7], rel=1e-9)
    assert ring._curve(0, 0) / ring._curve(0, 255) == pytest.approx(1.2533 / 0.7467, rel=1e-3)
    assert ring._curve(15, 128) == pytest.approx(11.4e9 / 1.0675 ** 15)


def test_reach_scales_the_nearest_run_with_a_margin_by_its_distance(tmp_path):
    env = make_env(tmp_path, corner="ss")
    env.process = "ss"
    assert ring.reach(env, 5, 128) == pytest.approx(0.85 * 0.69 * ring._curve(5, 128))
    ring._seen[("ff", None, 5, 128)] = 20e9               # another corner's run counts for nothing
    assert ring.reach(env, 5, 128) == pytest.approx(0.85 * 0.69 * ring._curve(5, 128))
    ring._seen[("ss", 0.0, 5, 128)] = 6.0e9
    assert ring.reach(env, 5, 128) == pytest.approx(0.95 * 6.0e9)
    assert ring.reach(env, 5, 100) == pytest.approx(0.88 * 6.0e9 * ring._curve(5, 100) / ring._curve(5, 128))
    ring._seen[("ss", None, 3, 128)] = 7.0e9
    assert ring.reach(env, 5, 128) == pytest.approx(0.95 * 6.0e9)      # its own codes at the other end
    assert ring.reach(env, 5, 100) == pytest.approx(0.90 * 7.0e9 * ring._curve(5, 100) / ring._curve(3, 128))
    ring._seen[("ss", None, 5, 0)] = 8.0e9
    assert ring.reach(env, 5, 255) == pytest.approx(0.92 * 8.0e9 * ring._curve(5, 255) / ring._curve(5, 0))
    ring._seen[("ss", None, 5, 255)] = 5.5e9
    assert ring.reach(env, 5, 255) == pytest.approx(0.95 * 5.5e9)
    assert ring.reach(env, 5, 250) == pytest.approx(0.92 * 5.5e9 * ring._curve(5, 250) / ring._curve(5, 255))
    assert ring.reach(env, 5, 128, temp=0.0) == pytest.approx(0.95 * 6.0e9)
    ring._seen[("ss", None, 5, 128)] = 6.1e9
    assert ring.reach(env, 5, 128) == pytest.approx(0.95 * 6.1e9)
    assert ring.reach(env, 5, 128, temp=0.0) == pytest.approx(0.95 * 6.0e9)
    env.process = "sf"                                   # no speed of its own: the step's bound
    ring._seen.clear()
    assert ring.reach(env, 5, 128) == pytest.approx(ring._guess(env, 5, 128)[0])


def test_run_length_counts_the_slowest_point(tmp_path):
    env = make_env(tmp_path, corner="tt")
    ring._seen[("tt", None, 5, 0)] = 9.0e9
    ring._seen[("tt", None, 5, 255)] = 7.0e9
    need = ring.SETTLE + ring.COUNT + 2
    # a fast code's late start: 0.4 ns from 7 GHz, 1.8 ns from 9 GHz
    slow = ring.T_START + need / (0.95 * 7.0e9)                  # 6.65 GHz at the low bound
    fast = ring.T_START + 0.4e-9 + need / (0.95 * 9.0e9)
    ring._seen[("tt", None, 0, 0)] = 10.0e9
    assert ring.run_length(env, [(0, 0, 0.0)]) == pytest.approx(ring.T_START + 1.8e-9 + need / (0.95 * 10.0e9))
    ring._seen[("tt", None, 15, 255)] = 3.0e9
    assert ring.run_length(env, [(15, 255, 0.0)]) == pytest.approx(ring.T_START + need / (0.95 * 3.0e9))
    assert ring.run_length(env, [(5, 0, 0.0)]) == pytest.approx(fast)
    assert ring.run_length(env, [(5, 255, 0.0)]) == pytest.approx(slow)
    both = ring.run_length(env, [(5, 255, 0.0), (5, 0, 0.0)])
    assert both == ring.run_length(env, [(5, 0, 0.0), (5, 255, 0.0)]) == pytest.approx(max(fast, slow))


def test_a_run_stops_once_its_own_count_is_in(tmp_path, monkeypatch):
    # a fast and a slow point side by side: the fast deck is not as long as the slow one
    model = Ring(make_env(tmp_path))
    monkeypatch.setattr(ring, "vbn_dc", lambda env, temp=None: 0.33)
    monkeypatch.setattr(ring, "bias_levels", lambda env, temp=None, dv=0.0: {"vd": 0.35})
    stops = {}

    def fake(text, folder, name, tstop=None, **kw):
        c, f, dv = re.search(r"coarse (\d+), fine (\d+), dvctrl ([-+.\d]+)", text).groups()
        fr = model.f(int(c), int(f), float(dv))
        stops[name] = (tstop, fr)
        write_ring_data(tmp_path / f"{name}.dat",
                        [lambda t: square(fr, 0.5, 20e-12, 20e-12, tstop, 2e-12)[1][:len(t)],
                         lambda t: np.full(len(t), 0.15)], tstop, 2e-12)
        return ""

    monkeypatch.setattr(common, "run_ngspice", fake)
    res = ring.simulate(model.env, [(0, 0, 0.0), (15, 255, 0.0)], "pair")
    assert [r["f"] for r in res] == pytest.approx([model.f(0, 0), model.f(15, 255)], rel=1e-4)
    (t_fast, f_fast), (t_slow, f_slow) = stops["ring_pair_0"], stops["ring_pair_1"]
    assert t_slow > 1.5 * t_fast
    for t, f in ((t_fast, f_fast), (t_slow, f_slow)):
        assert (ring.SETTLE + ring.COUNT + 1) / f < t < 2 * (ring.SETTLE + ring.COUNT + 1) / f


def test_row_temps_reads_the_rows_and_their_includes(tmp_path):
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "r"\nfigure = "ring.fine_pos_7g0"\nat = {temp = [0, 100]}\n')
    cfg = tmp_path / "c.toml"
    cfg.write_text(f'include = "{tmp_path / "locked.toml"}"\n[[spec]]\nname = "h"\nfigure = "ring.fine_pos_hold_7g0"\n'
                   'at = {temp = [-40, 125]}\n[[spec]]\nname = "p"\nfigure = "ring.ring_power_mw"\nmax = 2\n')
    assert ring.row_temps("ring.fine_pos_hold_7g0", cfg) == {-40.0, 125.0}
    assert ring.row_temps("ring.fine_pos_7g0", cfg) == {0.0, 100.0}
    assert ring.row_temps("ring.ring_power_mw", cfg) == set()
    assert ring.row_temps("ring.fine_pos_hold_8g0") == {0.0, 100.0}


def test_row_temps_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(common.SimError):
        ring.row_temps("ring.fine_pos_hold_7g0", tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text('include = "nowhere.toml"\n')
    with pytest.raises(common.SimError):
        ring.row_temps("ring.fine_pos_hold_7g0", bad)
    bad.write_text("[[spec]\nfigure = ")
    with pytest.raises(common.SimError):
        ring.row_temps("ring.fine_pos_hold_7g0", bad)


@pytest.mark.parametrize("targets", [(7.0e9, 8.0e9), (8.0e9, 7.0e9), (14e9, 3.0e9)])
def test_bands_near_bracket_each_target_as_the_whole_table(tmp_path, monkeypatch, targets):
    model = Ring(make_env(tmp_path), steps=[0.05 + 0.002 * k for k in range(15)])
    monkeypatch.setattr(ring, "simulate", model.simulate)
    table, band = ring.bands_near(model.env, targets)
    whole = {c: model.f(c, 128) for c in range(16)}
    assert len(table) <= 6
    for ft in targets:
        expect = next((c for c in range(15, -1, -1) if whole[c] >= ft), 0)
        got = next((c for c in range(15, -1, -1) if table.get(c, 0.0) >= ft), 0)
        assert got == expect
        assert all(table[c] == whole[c] for c in table)
    assert band(12) == whole[12] and 12 in ring.bands_near(model.env, [model.f(12, 128)])[0]


def test_bands_near_walks_from_a_wrong_guess(tmp_path, monkeypatch):
    # a ring 30 % slower than the guess: 7.0 GHz lies three bands faster than guessed
    model = Ring(make_env(tmp_path))
    slow = lambda env, points, tag, temp=None, **k: [dict(r, f=0.7 * r["f"]) for r in model.simulate(env, points, tag, temp)]
    monkeypatch.setattr(ring, "simulate", slow)
    table, _ = ring.bands_near(model.env, [7.0e9])
    c = next(c for c in range(15, -1, -1) if table.get(c, 0.0) >= 7.0e9)
    assert 0.7 * model.f(c, 128) >= 7.0e9 > 0.7 * model.f(c + 1, 128)


def test_bands_near_runs_each_band_on_the_whole_tables_grid(tmp_path, monkeypatch):
    env = make_env(tmp_path)
    grids = {}
    monkeypatch.setattr(ring, "simulate", lambda env, points, tag, temp=None, sized=None, **k:
                        [grids.setdefault(points[0][0], sized) and {"f": 11e9 * 0.94 ** points[0][0]}])
    ring.bands_near(env, [8.0e9])
    assert grids
    for c, g in grids.items():
        half = ring.BAND_GROUPS[c // 8]
        assert g == ring.grid(env, [(k, 128, 0.0) for k in half])


def test_search_runs_a_band_that_a_move_reaches_off_the_table(tmp_path, monkeypatch):
    model = Ring(make_env(tmp_path))
    monkeypatch.setattr(ring, "simulate", model.simulate)
    asked = []

    def band(c):
        asked.append(c)
        return model.f(c, 128)

    # 8.0 GHz needs fine 226 on band 3: the move goes to band 4, not in the table
    r = ring.search(model.env, 8.0e9, {3: model.f(3, 128)}, tag="off", band=band)
    assert asked == [4]
    assert (r["coarse"], r["fine"]) == (4, round(model.fine_for(4, 8.0e9)))


@pytest.mark.parametrize("coarse,ft", [(5, 8.0e9), (7, 7.0e9), (5, 9.9e9), (5, 6.0e9)])
def test_solve_near_gives_the_fine_solve_at_the_other_temperature(tmp_path, monkeypatch, coarse, ft):
    model = Ring(make_env(tmp_path), tc=-4.5e-4)
    monkeypatch.setattr(ring, "simulate", model.simulate)
    here = ring._solve_fine(model.env, coarse, 8.0e9, None, {}, "here")[1]
    code = int(round(ring._solve_fine(model.env, coarse, 8.0e9, None, dict(here), "here")[0]))
    fixed = model.f(coarse, code, temp=100.0)
    x, known = ring._solve_near(model.env, coarse, ft, 100.0, here, {code: fixed}, "near")
    expect = min(255.0, max(0.0, model.fine_for(coarse, ft, temp=100.0)))
    assert x == pytest.approx(expect, abs=1e-6)
    assert x == pytest.approx(ring._solve_fine(model.env, coarse, ft, 100.0, {}, "whole")[0], abs=1e-6)
    assert (0 not in known or x < 2) and (255 not in known or x > 253)


def test_solve_near_needs_a_point_and_a_curve(tmp_path):
    env = make_env(tmp_path)
    with pytest.raises(common.SimError):
        ring._solve_near(env, 5, 8.0e9, 100.0, {}, {150: 8.0e9}, "none")
    with pytest.raises(common.SimError):
        ring._solve_near(env, 5, 8.0e9, 100.0, {0: 9e9, 255: 7e9}, {}, "none")


def test_a_temperature_end_runs_a_few_bands_and_no_end_codes_for_the_hold(tmp_path, monkeypatch, capsys):
    model = Ring(make_env(tmp_path, temp=0.0))
    full = run_main(Ring(make_env(tmp_path, temp=0.0, corner="x_cross")), monkeypatch, capsys)
    out = run_main(model, monkeypatch, capsys)
    for name in ("fine_pos_7g0", "fine_pos_8g0", "kvco_ghz_per_v", "fine_pos_hold_7g0", "fine_pos_hold_8g0"):
        assert out[name] == pytest.approx(full[name], abs=1e-6)
    assert len([t for t in model.tags if t.startswith("bands")]) <= 6
    assert not any(t.startswith("hold") and "ends" in t for t in model.tags)


@pytest.mark.parametrize("ft", [7.0e9, 8.0e9])
def test_find_codes_reads_the_bands_about_the_target_as_the_whole_table(tmp_path, monkeypatch, ft):
    model = Ring(make_env(tmp_path))
    monkeypatch.setattr(ring, "simulate", model.simulate)
    whole = ring.search(model.env, ft, {c: model.f(c, 128) for c in range(16)}, tag="whole")
    model.tags.clear()
    got = ring.find_codes(model.env, ft)
    assert (got["coarse"], got["fine"]) == (whole["coarse"], whole["fine"])
    assert got["fine_pos"] == pytest.approx(whole["fine_pos"], abs=1e-9)
    assert got["f"] == pytest.approx(model.f(whole["coarse"], whole["fine"]))
    assert len([t for t in model.tags if t.startswith("bands")]) <= 4
