from types import SimpleNamespace

import numpy as np
import pytest

from qlk import buffer, common, variation

VDD = 0.7
F = 8.0e9


def record(clock, duty, rise, fall, cycles=40, f=F, high=VDD):
    t = np.linspace(0, cycles / f, cycles * 400 + 1)
    return t, clock(t, f, duty, rise, fall, t0=0.1 / f, high=high)


def test_duty_edges_and_frequency(clock):
    t, v = record(clock, 0.46, 20e-12, 10e-12)
    r = buffer.clock_figures(t, v, VDD, start=2 / F)
    assert r["duty"] == pytest.approx(0.46, abs=1e-3)        # not the low time, 0.54
    assert r["f"] == pytest.approx(F, rel=1e-4)
    assert r["rise"] == pytest.approx(16e-12, rel=0.02)      # 10-90 % of a 20 ps ramp
    assert r["fall"] == pytest.approx(8e-12, rel=0.02)


def test_duty_above_half(clock):
    t, v = record(clock, 0.53, 12e-12, 12e-12)
    assert buffer.clock_figures(t, v, VDD, start=1 / F)["duty"] == pytest.approx(0.53, abs=1e-3)


def test_spread_picks_the_worst_in_either_order():
    a = {"duty": 0.485, "rise": 15e-12, "fall": 19e-12}
    b = {"duty": 0.512, "rise": 17e-12, "fall": 14e-12}
    for results in ([a, b], [b, a]):
        low, high, edge = buffer.spread(results)
        assert (low, high) == (0.485, 0.512)
        assert edge == 19e-12


def test_short_record_fails(clock):
    t, v = record(clock, 0.5, 10e-12, 10e-12, cycles=buffer.COUNT - 2)
    with pytest.raises(ValueError):
        buffer.clock_figures(t, v, VDD, start=1 / F)


def test_clock_that_does_not_swing_fails(clock):
    t, v = record(clock, 0.5, 10e-12, 10e-12, high=0.8 * VDD)
    with pytest.raises(ValueError):
        buffer.clock_figures(t, v, VDD, start=1 / F)


def test_garbled_record_fails(clock):
    t, v = record(clock, 0.5, 10e-12, 10e-12)
    v[1000] = np.nan
    with pytest.raises(ValueError):
        buffer.clock_figures(t, v, VDD, start=1 / F)
    with pytest.raises(ValueError):
        buffer.spread([])


def test_deck_varies_every_vco_device(tmp_path):
    text = "\n".join((common.ROOT / "spice" / f"{c}.sp").read_text() for c in common.LEAF_CELLS)
    env = SimpleNamespace(netlist_text=text, header=tmp_path / "h", netlist=tmp_path / "c")
    seeds = [1, 2, 3]
    deck, tstop = buffer.deck(env, 6, 130, 0.33, 8.2e9, seeds, {"xv0.xob.vc": 0.001, "co0": 0.0})
    assert ".tran 2.500e-12 " in deck
    fins = sum(len(variation.devices(text, c)) for c in buffer.VCO_CELLS[:-1])
    assert deck.count("delvtrand=") == fins * len(seeds)
    for s in seeds:
        assert f" vco_s{s}\n" in deck and f".subckt out_buf_s{s} " in deck
    assert " vco\n" in deck                                   # the nominal copy
    assert "v(xvs3.xob.vc)=0.001" in deck and "v(cos2)=0" in deck and " uic" in deck  # from standby
    assert "wrdata buffer.dat v(con) v(cos1) v(cos2) v(cos3)\n" in deck
    alone, _ = buffer.deck(env, 6, 130, 0.33, 8.2e9, [2], {"co0": 0.0}, nominal=False, name="buffer_s2")
    assert " vco\n" not in alone and " vco_s2\n" in alone and "wrdata buffer_s2.dat v(cos2)\n" in alone
    whole = text + "\n" + (common.ROOT / "spice" / "vco.sp").read_text()
    copy2 = variation.vary(whole, buffer.VCO_CELLS, 2, "_s2")          # the seed's own draws in either deck
    assert copy2 in alone and copy2 in deck
    with pytest.raises(common.SimError):
        buffer.deck(env, 6, 130, 0.33, 8.2e9, [], {}, nominal=False)
    cycles = (tstop - buffer.EN_RISE) * 8.2e9 * 0.97            # a seed 3 % slow still has its cycles
    assert buffer.SETTLE_CYCLES + buffer.COUNT < cycles < 1.1 * (buffer.SETTLE_CYCLES + buffer.COUNT + 3)


def fake_deck(*a, **k):
    return "", 2 * (buffer.SETTLE_CYCLES + buffer.COUNT) / F


def copy_runs(columns, f=F, cycles=None, seen=None):
    """A fake run_ngspice writing <name>.dat with each copy's column from columns(t, copy) (copy
    'n' or an int seed), the copies read from the deck's name as run_copies gives it."""
    def run(text, folder, name, tstop=None):
        copies = [None if c == "n" else int(c[1:]) for c in name.split("_")[1:]]
        if seen is not None:
            seen.append(copies)
        n = cycles or 2 * (buffer.SETTLE_CYCLES + buffer.COUNT)
        t = np.linspace(0, n / f, n * 200 + 1)
        cols = [columns(t, c) for c in copies]
        np.savetxt(folder / f"{name}.dat", np.column_stack([t] + cols),
                   header="time " + " ".join(f"c{k}" for k in range(len(cols))), comments="")
        return ""
    return run


def test_main_prints_figures_and_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, clock):
    env = SimpleNamespace(ndiv=32, corner="tt", temp=25.0, vdd=VDD, dir=tmp_path, netlist=tmp_path / "c",
                          header=tmp_path / "h", netlist_text="")
    monkeypatch.setattr(buffer.variation, "SEEDS", (1, 2))
    monkeypatch.setattr(buffer, "find_code", lambda e, f, v, st: (6, 130, {130: F}))
    monkeypatch.setattr(buffer.ring, "vbn_dc", lambda e: 0.33)
    monkeypatch.setattr(buffer, "standby_state", lambda e, v: {})
    monkeypatch.setattr(buffer, "deck", fake_deck)
    duty = {None: 0.50, 1: 0.49, 2: 0.515}
    seen = []
    monkeypatch.setattr(buffer.common, "run_ngspice",
                        copy_runs(lambda t, c: clock(t, F, duty[c], 12e-12, 14e-12, high=VDD), seen=seen))
    assert buffer.main(env, None) == 0
    assert sorted(seen, key=str) == sorted([[None]] + [[s] for s in (1, 2)], key=str)
    m = common.parse_meas(capsys.readouterr().out)
    assert m["duty_min_pct"] == pytest.approx(49.0, abs=0.1)
    assert m["duty_max_pct"] == pytest.approx(51.5, abs=0.1)
    assert m["duty_nominal_pct"] == pytest.approx(50.0, abs=0.1)
    assert m["edge_max_ps"] == pytest.approx(0.8 * 14, rel=0.03)
    assert m["duty_settle_pct"] < 0.05

    def failed_run(text, folder, name, tstop=None):
        if name == "buffer_s2":
            raise common.SimError("ngspice run did not finish cleanly")
        return copy_runs(lambda t, c: clock(t, F, 0.5, 12e-12, 14e-12, high=VDD))(text, folder, name, tstop)

    monkeypatch.setattr(buffer.common, "run_ngspice", failed_run)
    with pytest.raises(common.SimError):
        buffer.main(env, None)
    assert "duty_min_pct" not in capsys.readouterr().out


def test_the_worst_seed_is_found_in_any_deck(tmp_path, monkeypatch, capsys, clock):
    env = SimpleNamespace(ndiv=32, corner="tt", temp=25.0, vdd=VDD, dir=tmp_path, netlist=tmp_path / "c",
                          header=tmp_path / "h", netlist_text="")
    monkeypatch.setattr(buffer.variation, "SEEDS", (1, 2, 3, 4, 5))
    monkeypatch.setattr(buffer, "SEEDS_A_DECK", 2)
    monkeypatch.setattr(buffer, "find_code", lambda e, f, v, st: (6, 130, {130: F}))
    monkeypatch.setattr(buffer.ring, "vbn_dc", lambda e: 0.33)
    monkeypatch.setattr(buffer, "standby_state", lambda e, v: {})
    monkeypatch.setattr(buffer, "deck", fake_deck)
    for duty in ({None: 0.5, 1: 0.505, 2: 0.50, 3: 0.47, 4: 0.50, 5: 0.525},
                 {None: 0.5, 1: 0.47, 2: 0.525, 3: 0.505, 4: 0.50, 5: 0.50}):
        monkeypatch.setattr(buffer.common, "run_ngspice",
                            copy_runs(lambda t, c: clock(t, F, duty[c], 12e-12, 12e-12, high=VDD)))
        assert buffer.main(env, None) == 0
        m = common.parse_meas(capsys.readouterr().out)
        assert m["duty_min_pct"] == pytest.approx(47.0, abs=0.1)
        assert m["duty_max_pct"] == pytest.approx(52.5, abs=0.1)


def test_decks_hold_every_seed_once_and_the_nominal_alone():
    assert buffer.decks([1, 2, 3], 1) == [[None], [1], [2], [3]]
    assert buffer.decks(list(range(1, 31)), 8)[1:] == [list(range(1, 9)), list(range(9, 17)),
                                                        list(range(17, 25)), list(range(25, 31))]
    with pytest.raises(ValueError):
        buffer.decks([1, 2], 0)


def test_a_deck_with_a_missing_column_fails(tmp_path, monkeypatch):
    env = SimpleNamespace(dir=tmp_path)
    monkeypatch.setattr(buffer, "deck", fake_deck)

    def short(text, folder, name, tstop=None):
        t = np.linspace(0, 1e-9, 101)
        np.savetxt(folder / f"{name}.dat", np.column_stack([t, t]), header="time a", comments="")
        return ""

    monkeypatch.setattr(buffer.common, "run_ngspice", short)
    assert list(buffer.run_copies(env, 6, 130, 0.33, F, [1], {})) == [1]
    with pytest.raises(common.SimError, match="columns"):
        buffer.run_copies(env, 6, 130, 0.33, F, [1, 2], {})


def test_n_outside_the_channels_fails(tmp_path):
    env = SimpleNamespace(ndiv=30, corner="tt", temp=25.0, vdd=VDD, dir=tmp_path, netlist=tmp_path / "c")
    with pytest.raises(common.SimError):
        buffer.main(env, None)


def test_fine_code_interpolates_the_period():
    known = {0: 8.4e9, 64: 8.2e9, 128: 8.0e9, 192: 7.8e9, 255: 7.6e9}
    x = buffer._fine_code(known, 7.9e9)
    assert 128 < x < 192
    assert 1 / 7.9e9 == pytest.approx(1 / 8.0e9 + (x - 128) / 64 * (1 / 7.8e9 - 1 / 8.0e9))
    assert buffer._fine_code(known, 9e9) == 0.0
    assert buffer._fine_code(known, 7e9) == 255.0
    with pytest.raises(common.SimError):
        buffer._fine_code({0: 8.0e9, 64: 8.2e9, 128: 7.9e9}, 8.1e9)


def test_code_search_takes_the_slowest_band_that_reaches_and_recentres(tmp_path, monkeypatch):
    # band c at fine k: 11 GHz / 1.065^c, the period 16 % longer over the fine span
    def f(c, k):
        return 11e9 / 1.065 ** c / (1 + 0.16 * k / 255)

    calls = []

    def fake(env, points, tag, vbn, bounds, state):
        calls.append(tag)
        assert all(bounds[0] < f(*p) < bounds[1] for p in points)
        return [f(*p) for p in points]

    env = SimpleNamespace(corner="tt", process="tt", temp=25.0, dir=tmp_path)
    monkeypatch.setattr(buffer, "frequencies", fake)
    coarse, fine, known = buffer.find_code(env, 8.0e9, 0.33, {})
    assert coarse == max(c for c in range(16) if f(c, 128) >= 8.0e9) or 72 <= fine <= 183
    assert 72 <= fine <= 183 and abs(f(coarse, fine) / 8.0e9 - 1) < 1e-3
    assert known[fine if fine in known else 128] > 0 and len(calls) <= 5


def test_a_loop_still_settling_shows_in_the_settle_figure(tmp_path, monkeypatch, capsys, clock):
    env = SimpleNamespace(ndiv=28, corner="tt", temp=25.0, vdd=VDD, dir=tmp_path, netlist=tmp_path / "c",
                          header=tmp_path / "h", netlist_text="")
    f = 7.0e9
    monkeypatch.setattr(buffer.variation, "SEEDS", (1,))
    monkeypatch.setattr(buffer, "find_code", lambda e, ft, v, st: (6, 130, {130: f}))
    monkeypatch.setattr(buffer.ring, "vbn_dc", lambda e: 0.33)
    monkeypatch.setattr(buffer, "standby_state", lambda e, v: {})
    monkeypatch.setattr(buffer, "deck", lambda *a, **k: ("", 0))

    def column(t, copy):
        if copy is None:
            return clock(t, f, 0.5, 12e-12, 12e-12, high=VDD)
        late = t > buffer.EN_RISE + (buffer.SETTLE_CYCLES + 0.5) / f
        return np.where(late, clock(t, f, 0.50, 12e-12, 12e-12, high=VDD), clock(t, f, 0.48, 12e-12, 12e-12, high=VDD))

    monkeypatch.setattr(buffer.common, "run_ngspice",
                        copy_runs(column, f=f, cycles=buffer.SETTLE_CYCLES + buffer.COUNT + 4))
    assert buffer.main(env, None) == 0
    m = common.parse_meas(capsys.readouterr().out)
    assert m["duty_settle_pct"] == pytest.approx(2.0, abs=0.2)
    assert m["duty_min_pct"] == pytest.approx(50.0, abs=0.1)


def test_presets_rename_the_parked_instance():
    state = {"xv0.xob.vc": 0.0008, "xv0.xring.out0": 0.7, "xd0.y": 0.7, "co0": 1e-6, "dk0": 0.0}
    ic = buffer.presets(state, "s12")
    assert ic == ["v(xvs12.xob.vc)=0.0008", "v(xvs12.xring.out0)=0.7", "v(xds12.y)=0.7",
                  "v(cos12)=1e-06", "v(dks12)=0"]


def test_a_time_step_too_small_is_run_once_more_on_shorter_steps(tmp_path, monkeypatch, capsys, clock):
    env = SimpleNamespace(ndiv=32, corner="ff", temp=0.0, vdd=VDD, dir=tmp_path, netlist=tmp_path / "c",
                          header=tmp_path / "h", netlist_text="")
    monkeypatch.setattr(buffer.variation, "SEEDS", (1, 2))
    monkeypatch.setattr(buffer, "find_code", lambda e, f, v, st: (10, 150, {150: F}))
    monkeypatch.setattr(buffer.ring, "vbn_dc", lambda e: 0.33)
    monkeypatch.setattr(buffer, "standby_state", lambda e, v: {})
    steps = {}
    monkeypatch.setattr(buffer, "deck", lambda *a, **k: (steps.setdefault(k["name"], []).append(a[7]) or "", 1.0))
    runs = []
    good = copy_runs(lambda t, c: clock(t, F, 0.5, 12e-12, 12e-12, high=VDD), cycles=buffer.SETTLE_CYCLES + buffer.COUNT + 4)

    def fake_run(text, folder, name, tstop=None):
        runs.append(name)
        if name == "buffer_s2" and runs.count(name) == 1:
            raise common.SimError("ngspice run did not finish cleanly (exit 1): ['Timestep too small']")
        return good(text, folder, name, tstop)

    monkeypatch.setattr(buffer.common, "run_ngspice", fake_run)
    assert buffer.main(env, None) == 0
    assert steps["buffer_s2"] == [buffer.STEP_MAX, pytest.approx(buffer.STEP_MAX * 2 / 3)]
    assert steps["buffer_n"] == steps["buffer_s1"] == [buffer.STEP_MAX]
    assert sorted(runs) == ["buffer_n", "buffer_s1", "buffer_s2", "buffer_s2"]
    capsys.readouterr()

    def always_too_small(text, folder, name, tstop=None):
        if name == "buffer_s1":
            raise common.SimError("ngspice run did not finish cleanly (exit 1): ['Timestep too small']")
        return good(text, folder, name, tstop)

    monkeypatch.setattr(buffer.common, "run_ngspice", always_too_small)
    env.dir = tmp_path / "second"
    env.dir.mkdir()
    with pytest.raises(common.SimError):
        buffer.main(env, None)
    assert capsys.readouterr().out == ""
