import re
from types import SimpleNamespace

import numpy as np
import pytest

from qlk import common, divider, refpath

VDD = 0.7


def make_env(tmp_path):
    return SimpleNamespace(vdd=VDD, dir=tmp_path, netlist_text="", netlist=tmp_path / "c", header=tmp_path / "h")


def chain_waves(clock, ndiv, iq_error=0.0, skews=(0.0, 0.0, 0.0, 0.0), d2=0.50, d78=0.50, di=0.50,
                period_scale=1.0, tstop=16e-9, step=0.5e-12):
    fin = 7.0e9 if ndiv == 28 else 8.0e9
    tout = ndiv / fin * period_scale
    t = np.arange(0.0, tstop, step)
    edge = 8e-12
    t0 = 0.5e-9
    sib_r, sib_f, sqb_r, sqb_f = skews        # complement late by s on the rise and fall of its twin

    def comp(start, duty, s_rise, s_fall):
        # its falling crossing s_rise after the twin's rise, its rising s_fall after the twin's fall
        return VDD - clock(t, 1 / tout, duty + (s_fall - s_rise) / tout, edge, edge, start + s_rise, VDD)

    tq = t0 + tout / 4 + iq_error
    w = {"c2": clock(t, fin / 2, d2, edge, edge, t0, VDD),
         "c78": clock(t, fin / 2 / (ndiv // 4), d78, edge, edge, t0, VDD),
         "divi": clock(t, 1 / tout, di, edge, edge, t0, VDD),
         "divq": clock(t, 1 / tout, di, edge, edge, tq, VDD),
         "divib": comp(t0, di, sib_r, sib_f),
         "divqb": comp(tq, di, sqb_r, sqb_f)}
    return t.tolist(), {k: v.tolist() for k, v in w.items()}


@pytest.mark.parametrize("ndiv", [28, 32])
def test_chain_figures_duty_iq_and_skew(tmp_path, clock, ndiv):
    t, w = chain_waves(clock, ndiv, iq_error=1.3e-12, skews=(0.4e-12, -0.9e-12, 0.2e-12, 0.6e-12),
                       d2=0.504, d78=0.499)
    d2, d78, iq, skew = divider.chain_figures(make_env(tmp_path), ndiv, t, w, 1.0e-9, 15.3e-9, "unit")
    assert d2 == pytest.approx(50.4, abs=0.01)
    assert d78 == pytest.approx(49.9, abs=0.01)
    assert iq == pytest.approx(1.3e-12, abs=0.01e-12)
    assert skew == pytest.approx(0.9e-12, abs=0.01e-12)


def test_chain_figures_q_ahead_of_i_is_negative(tmp_path, clock):
    t, w = chain_waves(clock, 28, iq_error=-2.2e-12)
    assert divider.chain_figures(make_env(tmp_path), 28, t, w, 1.0e-9, 15.3e-9, "unit")[2] == \
        pytest.approx(-2.2e-12, abs=0.01e-12)


@pytest.mark.parametrize("worst", [0, 3])
def test_chain_figures_skew_is_the_worst_of_four(tmp_path, clock, worst):
    skews = [0.1e-12, -0.2e-12, 0.3e-12, 0.15e-12]
    skews[worst] = -1.6e-12
    t, w = chain_waves(clock, 32, skews=tuple(skews))
    assert divider.chain_figures(make_env(tmp_path), 32, t, w, 1.0e-9, 15.3e-9, "unit")[3] == \
        pytest.approx(1.6e-12, abs=0.01e-12)


def test_chain_figures_refuses_the_wrong_ratio(tmp_path, clock):
    t, w = chain_waves(clock, 32, period_scale=28 / 32)
    with pytest.raises(common.SimError, match="period"):
        divider.chain_figures(make_env(tmp_path), 32, t, w, 1.0e-9, 15.3e-9, "unit")


def test_chain_figures_refuses_a_missing_complement(tmp_path, clock):
    t, w = chain_waves(clock, 28)
    w["divqb"] = [0.0] * len(t)
    with pytest.raises(common.SimError, match="complement"):
        divider.chain_figures(make_env(tmp_path), 28, t, w, 1.0e-9, 15.3e-9, "unit")


def test_duty_known_and_both_senses(clock):
    t = np.arange(0, 10e-9, 1e-12)
    v = clock(t, 1e9, 0.3, 20e-12, 40e-12, 0.1e-9, VDD)
    r, f = divider.edges(t.tolist(), v.tolist(), VDD)
    d, per = divider.duty(r, f, "x", 8)
    assert d == pytest.approx(30.0, abs=0.01)
    assert per == pytest.approx(1e-9, rel=1e-6)
    r, f = divider.edges(t.tolist(), (VDD - v).tolist(), VDD)
    assert divider.duty(r, f, "x", 8)[0] == pytest.approx(70.0, abs=0.01)


def test_duty_raises_on_too_few_edges_and_on_a_glitch(clock):
    t = np.arange(0, 3e-9, 1e-12)
    v = clock(t, 1e9, 0.5, 20e-12, 20e-12, 0.1e-9, VDD)
    r, f = divider.edges(t.tolist(), v.tolist(), VDD)
    with pytest.raises(common.SimError, match="rising edges"):
        divider.duty(r, f, "x", 5)
    with pytest.raises(common.SimError, match="falling edges"):
        divider.duty(r, sorted(f + [r[0] + 0.1e-9]), "x", 2)


def test_crossings_sense():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert divider.crossings(t, v, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert divider.crossings(t, v, 0.25, -1) == pytest.approx([1.75, 3.75])


def test_avg_power_of_a_known_current():
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    i = [-1e-4, -1e-4, -3e-4, -3e-4, -3e-4]
    assert divider.avg_power(t, i, VDD, 0.0, 1e-9) == pytest.approx(VDD * 1e-4)
    assert divider.avg_power(t, i, VDD, 2e-9, 4e-9) == pytest.approx(VDD * 3e-4)
    assert divider.avg_power(t, i, VDD, 1e-9, 2e-9) == pytest.approx(VDD * 2e-4)


class Dividers:
    """Fake transient runs: each divider works up to its own limit, the driver up to another."""

    def __init__(self, clock, ok, fail=(), driver_limit=1e3):
        self.clock, self.ok, self.fail, self.driver_limit = clock, ok, set(fail), driver_limit

    def run_wave(self, env, name, body, tstop, step, nodes):
        f = float(re.search(r"_(\d+)g$", name).group(1)) * 1e9
        t = np.arange(0.0, tstop, step)
        tin = 1 / f
        works = f <= self.ok * 1e9 and f / 1e9 not in self.fail
        swing = VDD if f < self.driver_limit * 1e9 else 0.8 * VDD
        w = {"ck": self.clock(t, f, 0.5, 0.1 * tin, 0.1 * tin, 0.0, swing) + (VDD - swing) / 2}
        ratios = {"c2": 2, "c78": 16, "c8": 8, "c7": 7}
        for n in nodes[1:]:
            ratio = ratios[n] if works else ratios[n] + 1       # a divider that skips a count
            w[n] = self.clock(t, f / ratio, 0.5, 0.2 * tin, 0.2 * tin, 3 * tin, VDD)
        return t.tolist(), {k: v.tolist() for k, v in w.items()}


@pytest.mark.parametrize("ok,expect", [(16, 16), (40, 40), (4, 4)])
def test_fmax_div2_is_the_last_passing_point(tmp_path, monkeypatch, clock, ok, expect):
    monkeypatch.setattr(divider, "run_wave", Dividers(clock, ok).run_wave)
    assert divider.fmax_div2(make_env(tmp_path)) == expect


def test_fmax_div2_stops_at_the_first_failure(tmp_path, monkeypatch, clock):
    monkeypatch.setattr(divider, "run_wave", Dividers(clock, 52, fail=[16]).run_wave)
    assert divider.fmax_div2(make_env(tmp_path)) == 10


def test_fmax_div2_driver_limit_gives_a_lower_bound(tmp_path, monkeypatch, clock):
    monkeypatch.setattr(divider, "run_wave", Dividers(clock, 52, driver_limit=30).run_wave)
    assert divider.fmax_div2(make_env(tmp_path)) == 28


def test_fmax_div2_raises_when_the_lowest_point_fails(tmp_path, monkeypatch, clock):
    monkeypatch.setattr(divider, "run_wave", Dividers(clock, 1).run_wave)
    with pytest.raises(common.SimError):
        divider.fmax_div2(make_env(tmp_path))


@pytest.mark.parametrize("ok,fail,expect", [(14, (), 14), (40, (8,), 5), (40, (), 40)])
def test_fmax_div78(tmp_path, monkeypatch, clock, ok, fail, expect):
    monkeypatch.setattr(divider, "run_wave", Dividers(clock, ok, fail=fail).run_wave)
    assert divider.fmax_div78(make_env(tmp_path)) == expect


def test_run_wave_raises_on_a_short_waveform(tmp_path, monkeypatch):
    def fake(text, folder, name, **kw):
        (tmp_path / f"{name}.dat").write_text("".join(f"{k*1e-12:.4e} 0.1 {k*1e-12:.4e} 0.2\n" for k in range(50)))
        return ""

    monkeypatch.setattr(common, "run_ngspice", fake)
    with pytest.raises(common.SimError, match="incomplete"):
        divider.run_wave(make_env(tmp_path), "short", "", 1e-9, 1e-12, ["ck", "c2"])


def test_run_wave_reads_columns_in_order(tmp_path, monkeypatch):
    def fake(text, folder, name, **kw):
        (tmp_path / f"{name}.dat").write_text("".join(f"{k*1e-11:.4e} {k} {k*1e-11:.4e} {-k}\n" for k in range(101)))
        return ""

    monkeypatch.setattr(common, "run_ngspice", fake)
    t, w = divider.run_wave(make_env(tmp_path), "ok", "", 1e-9, 1e-12, ["ck", "c2"])
    assert t[-1] == pytest.approx(1e-9) and w["ck"][7] == 7 and w["c2"][7] == -7


def test_divider_bench_loads_the_chain_with_qspd(tmp_path):
    body = divider.chain_body(make_env(tmp_path), 7.0, False, "")
    qspd = [line.split() for line in body.splitlines() if line.split()[-1:] == ["qspd"]]
    assert len(qspd) == 1 and qspd[0][7:11] == ["divi", "divib", "divq", "divqb"]
    chain = [line.split()[-1] for line in body.splitlines() if line.split()[-1:] in (["div2_tspc"], ["div78_tspc"], ["div2_iq"])]
    assert chain == ["div2_tspc", "div78_tspc", "div2_iq"]
    assert "XPdi vddb 0 divi qlk_data_pin" in body and "XPdq vddb 0 divq qlk_data_pin" in body


def test_div2_iq_complements_carry_equal_wire(tmp_path):
    # the logic's pin brings a wire to DIV_I and DIV_Q only; the cell's dummies must twin it
    pin = refpath.LOGIC_PINS.split(".subckt qlk_data_pin")[1].split(".ends")[0]
    assert "Cw g vss {cwire}" in pin
    wires = dict.fromkeys(("divi", "divib", "divq", "divqb"), 0)
    for line in (common.ROOT / "spice" / "div2_iq.sp").read_text().splitlines():
        w = line.split()
        if len(w) == 4 and w[0][0] in "cC" and w[1] in wires and w[3] == "{cwire}":
            wires[w[1]] += 1
    for line in divider.chain_body(make_env(tmp_path), 7.0, False, "").splitlines():
        w = line.split()
        if w[:1] and w[0][0] in "xX" and w[-1] == "qlk_data_pin":
            wires[w[3]] += 1
    assert wires["divi"] == wires["divib"] >= 2 and wires["divq"] == wires["divqb"] >= 2


@pytest.mark.parametrize("sk28,sk32", [(0.8e-12, 0.3e-12), (0.3e-12, 0.8e-12)])
def test_main_complement_skew_is_the_worse_channel(tmp_path, monkeypatch, capsys, sk28, sk32):
    def run_chain(env, ndiv, restart=False):
        if ndiv == 28:
            return (50.2, 49.95, 1.1e-12, sk28), 0.05e-3, None
        return (50.3, 50.05, -0.4e-12, sk32), 0.06e-3, 1

    monkeypatch.setattr(divider, "run_chain", run_chain)
    monkeypatch.setattr(divider, "fmax_div2", lambda env: 22)
    monkeypatch.setattr(divider, "fmax_div78", lambda env: 11)
    env = make_env(tmp_path)
    env.netlist_text = "".join(f".subckt {c} vdd vss\n" for c in divider.LOAD_CELLS)
    assert divider.main(env, None) == 0
    out = common.parse_meas(capsys.readouterr().out)
    assert out["compl_skew_ps"] == pytest.approx(0.8)
    assert out["iq_error_n28_ps"] == pytest.approx(1.1)
    assert out["iq_error_n32_ps"] == pytest.approx(-0.4)
    assert out["div2_duty_pct"] == pytest.approx(50.2)
    assert out["div78_duty_n28_pct"] == pytest.approx(49.95)
    assert out["div78_duty_n32_pct"] == pytest.approx(50.05)
    assert out["div_power_mw"] == pytest.approx(0.06)
    assert (out["div_restart_ok"], out["div2_fmax_ghz"], out["div78_fmax_ghz"]) == (1, 22, 11)


def test_main_refuses_a_netlist_without_the_chain(tmp_path):
    env = make_env(tmp_path)
    env.netlist_text = ".subckt div2_tspc vdd vss ck en q\n"
    with pytest.raises(common.SimError, match="div78_tspc"):
        divider.main(env, None)


class Restart:
    """A chain run with en low from t_meas1 for 2 ns; fault picks what goes wrong."""

    def __init__(self, clock, fault=None):
        self.clock, self.fault = clock, fault

    def run_wave(self, env, name, body, tstop, step, nodes):
        t, w = chain_waves(self.clock, 32, tstop=tstop + 2e-12, step=1e-12)
        t = np.array(t)
        t_off = 0.2e-9 + 3.5 * 4e-9
        t_back = t_off + 2.0e-9
        standby = (t > t_off + 0.2e-9) & (t < t_back)
        if self.fault != "keeps_running":
            w["c2"] = np.where(standby, 0.0, w["c2"]).tolist()
        after = t > t_back
        if self.fault == "wrong_ratio":
            wrong = chain_waves(self.clock, 32, period_scale=28 / 32, tstop=tstop + 2e-12, step=1e-12)[1]
            w["divi"] = np.where(after, wrong["divi"], w["divi"]).tolist()
        if self.fault == "q_ahead":
            ahead = self.clock(t, 1 / 4e-9, 0.5, 8e-12, 8e-12, 0.5e-9 - 1e-9, VDD)
            w["divq"] = np.where(after, ahead, w["divq"]).tolist()
        w["ivdd"] = [-1e-4] * len(t)
        return t.tolist(), w


@pytest.mark.parametrize("fault,ok", [(None, 1), ("keeps_running", 0), ("wrong_ratio", 0), ("q_ahead", 0)])
def test_run_chain_restart_check(tmp_path, monkeypatch, clock, fault, ok):
    monkeypatch.setattr(divider, "run_wave", Restart(clock, fault).run_wave)
    figs, power, restart_ok = divider.run_chain(make_env(tmp_path), 32, restart=True)
    assert restart_ok == ok
    assert power == pytest.approx(1e-4 * VDD)
