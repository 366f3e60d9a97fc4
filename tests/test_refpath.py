from types import SimpleNamespace

import numpy as np
import pytest

from qlk import common, refpath

VDD = 0.7
T = refpath.T_REF
EDGE = 10e-12


def make_env(tmp_path):
    return SimpleNamespace(vdd=VDD, dir=tmp_path, header=tmp_path / "h", netlist=tmp_path / "c",
                           corner="tt", temp=25.0)


def waves(clock, t, iq=1.5e-12, duty_i=0.503, duty_q=0.498, skew_i=(0.4e-12, -0.7e-12),
          skew_q=(0.2e-12, 0.3e-12), ripple=0.1e-3, move_i=(0.0, 0.0), move_q=(0.0, 0.0)):
    """move_i, move_q: REF_I's and REF_Q's rise and fall moved late by these times, their
    complements with them"""
    ti, tq, tl = 100e-12, 100e-12 + T / 4 + iq, 100e-12 + T / 8

    def out(start, duty, move):
        return clock(t, 1 / T, duty + (move[1] - move[0]) / T, EDGE, EDGE, start + move[0], VDD)

    def comp(start, duty, s_rise, s_fall, move=(0.0, 0.0)):
        return VDD - out(start, duty, (move[0] + s_rise, move[1] + s_fall))

    return {"ri": out(ti, duty_i, move_i), "rib": comp(ti, duty_i, *skew_i, move_i),
            "rq": out(tq, duty_q, move_q), "rqb": comp(tq, duty_q, *skew_q, move_q),
            "rl": clock(t, 1 / T, 0.5, EDGE, EDGE, tl, VDD), "rlb": comp(tl, 0.5, 0.0, 0.0),
            "vmid": VDD / 2 + ripple * np.sin(2 * np.pi / T * t + 0.3),
            "i(vsref)": np.full(len(t), 0.5e-3)}


def fake_run(tmp_path, clock, **kw):
    def run(text, folder, name, tstop=None, **rest):
        if name == "refpath_op":
            return op_log({"vbn": 0.34, "vmid": 0.35, "xbi.g1": 0.35, "vref_lf": 0.35})
        t = np.arange(0.0, tstop + 1e-12, 2e-12)
        w = waves(clock, t, **kw)
        cols = np.column_stack([t] + [w[s] for s in refpath.SIGNALS])
        header = "time " + " ".join(f"v({s})" if not s.startswith("i(") else s for s in refpath.SIGNALS)
        np.savetxt(tmp_path / "refpath.dat", cols, header=header, comments="")
        return ""
    return run


def run_main(tmp_path, monkeypatch, capsys, clock, **kw):
    monkeypatch.setattr(common, "run_ngspice", fake_run(tmp_path, clock, **kw))
    assert refpath.main(make_env(tmp_path), None) == 0
    return common.parse_meas(capsys.readouterr().out)


def test_main_known_signals(tmp_path, monkeypatch, capsys, clock):
    out = run_main(tmp_path, monkeypatch, capsys, clock)
    assert out["ri_rise_ps"] == pytest.approx(100.0, abs=1e-3)
    assert out["rq_rise_ps"] == pytest.approx(1101.5, abs=1e-3)
    assert out["rl_rise_ps"] == pytest.approx(600.0, abs=1e-3)
    # centres: 100 + 0.503 T / 2 and 1101.5 + 0.498 T / 2
    assert out["ri_centre_ps"] == pytest.approx(1106.0, abs=1e-3)
    assert out["rq_centre_ps"] == pytest.approx(2097.5, abs=1e-3)
    assert out["iq_error_ps"] == pytest.approx(-8.5, abs=1e-3)
    assert out["iq_error_rise_ps"] == pytest.approx(1.5, abs=1e-3)
    # outb's edges 0.4 and -0.7 ps (I), 0.2 and 0.3 ps (Q): the centre moves by their mean
    assert out["skew_i_ps"] == pytest.approx(0.15, abs=1e-3)
    assert out["skew_q_ps"] == pytest.approx(0.25, abs=1e-3)
    assert out["skew_i_edge_ps"] == pytest.approx(0.7, abs=1e-3)
    assert out["skew_q_edge_ps"] == pytest.approx(0.3, abs=1e-3)
    assert out["duty_i_pct"] == pytest.approx(50.3, abs=1e-3)
    assert out["duty_q_pct"] == pytest.approx(49.8, abs=1e-3)
    assert out["vmid_ripple_mv"] == pytest.approx(0.2, rel=1e-3)
    assert out["ref_power_mw"] == pytest.approx(0.35, rel=1e-6)


def test_main_q_ahead_of_i_and_skew_on_the_other_edge(tmp_path, monkeypatch, capsys, clock):
    out = run_main(tmp_path, monkeypatch, capsys, clock, iq=-2.5e-12, skew_i=(-1.2e-12, 0.1e-12),
                   skew_q=(0.0, -0.9e-12), duty_i=0.497, duty_q=0.497)
    assert out["iq_error_ps"] == pytest.approx(-2.5, abs=1e-3)
    assert out["iq_error_rise_ps"] == pytest.approx(-2.5, abs=1e-3)
    assert out["skew_i_ps"] == pytest.approx(0.55, abs=1e-3)
    assert out["skew_q_ps"] == pytest.approx(0.45, abs=1e-3)
    assert out["skew_i_edge_ps"] == pytest.approx(1.2, abs=1e-3)
    assert out["skew_q_edge_ps"] == pytest.approx(0.9, abs=1e-3)
    assert out["duty_i_pct"] == pytest.approx(49.7, abs=1e-3)


QUIET = dict(iq=0.0, duty_i=0.5, duty_q=0.5, skew_i=(0.0, 0.0), skew_q=(0.0, 0.0))


def test_a_trip_offset_moves_the_rise_but_not_the_centre(tmp_path, monkeypatch, capsys, clock):
    # REF_I's rise 20 ps late and its fall 20 ps early: the detector sees no I/Q error
    out = run_main(tmp_path, monkeypatch, capsys, clock, move_i=(20e-12, -20e-12), **QUIET)
    assert out["iq_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert out["iq_error_rise_ps"] == pytest.approx(-20.0, abs=1e-3)
    assert out["duty_i_pct"] == pytest.approx(49.0, abs=1e-3)
    assert out["skew_i_ps"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("move_i,move_q,centre,rise", [
    ((3e-12, 1e-12), (0.0, 0.0), -2.0, -3.0),
    ((1e-12, 3e-12), (0.0, 0.0), -2.0, -1.0),
    ((0.0, 0.0), (3e-12, 1e-12), 2.0, 3.0),
    ((0.0, 0.0), (1e-12, 3e-12), 2.0, 1.0)])
def test_iq_error_is_q_centre_less_i_centre_in_both_orders(tmp_path, monkeypatch, capsys, clock,
                                                         move_i, move_q, centre, rise):
    out = run_main(tmp_path, monkeypatch, capsys, clock, move_i=move_i, move_q=move_q, **QUIET)
    assert out["iq_error_ps"] == pytest.approx(centre, abs=1e-3)
    assert out["iq_error_rise_ps"] == pytest.approx(rise, abs=1e-3)


@pytest.mark.parametrize("skew,centre,edge", [((1.5e-12, -1.5e-12), 0.0, 1.5), ((1.5e-12, 0.5e-12), 1.0, 1.5),
                                              ((-0.5e-12, -1.5e-12), 1.0, 1.5), ((0.4e-12, 0.4e-12), 0.4, 0.4)])
def test_skew_is_outb_centre_against_out_centre(tmp_path, monkeypatch, capsys, clock, skew, centre, edge):
    out = run_main(tmp_path, monkeypatch, capsys, clock, **dict(QUIET, skew_q=skew))
    assert out["skew_q_ps"] == pytest.approx(centre, abs=1e-3)
    assert out["skew_q_edge_ps"] == pytest.approx(edge, abs=1e-3)
    assert out["skew_i_ps"] == pytest.approx(0.0, abs=1e-3)


def garbled_run(tmp_path, clock, edit):
    """fake_run's bench with edit(d) applied to its waveform's columns."""
    def run(text, folder, name, tstop=None, **rest):
        if name == "refpath_op":
            return fake_run(tmp_path, clock)(text, folder, name)
        fake_run(tmp_path, clock)(text, folder, name, tstop)
        d = np.loadtxt(tmp_path / "refpath.dat", skiprows=1)
        edit(d)
        np.savetxt(tmp_path / "refpath.dat", d, header="time " + " ".join(refpath.SIGNALS), comments="")
        return ""
    return run


def test_main_raises_on_a_missing_edge(tmp_path, monkeypatch, capsys, clock):
    def flat(d):
        d[:, 1 + refpath.SIGNALS.index("rqb")] = 0.0

    monkeypatch.setattr(common, "run_ngspice", garbled_run(tmp_path, clock, flat))
    with pytest.raises(common.SimError, match="rqb"):
        refpath.main(make_env(tmp_path), None)
    assert capsys.readouterr().out == ""


def test_main_raises_on_a_missing_fall(tmp_path, monkeypatch, capsys, clock):
    # REF_I stuck high before its fall in the first measured cycle
    def stuck(d):
        d[d[:, 0] > (refpath.SETTLE + 0.5) * T, 1 + refpath.SIGNALS.index("ri")] = VDD

    monkeypatch.setattr(common, "run_ngspice", garbled_run(tmp_path, clock, stuck))
    with pytest.raises(common.SimError, match="ri: 0 falling"):
        refpath.main(make_env(tmp_path), None)
    assert capsys.readouterr().out == ""


def test_main_raises_on_a_short_run(tmp_path, monkeypatch, capsys, clock):
    def short(text, folder, name, tstop=None, **rest):
        if name == "refpath_op":
            return fake_run(tmp_path, clock)(text, folder, name)
        return fake_run(tmp_path, clock)(text, folder, name, tstop - T)

    monkeypatch.setattr(common, "run_ngspice", short)
    with pytest.raises(common.SimError, match="stopped"):
        refpath.main(make_env(tmp_path), None)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("rise,fall,expect", [(1.0e-9, 3.0e-9, 2.0e-9), (1.0e-9, 0.5e-9, 2.75e-9),
                                              (3.0e-9, 1.0e-9, 4.0e-9)])
def test_centre_takes_the_fall_after_the_rise(rise, fall, expect):
    assert refpath.centre(rise, fall) == pytest.approx(expect, abs=1e-18)


def test_load_refuses_wrong_columns_and_garbled_rows(tmp_path):
    p = tmp_path / "refpath.dat"
    p.write_text("time v(ri)\n" + "".join(f"{k}e-12 0.1\n" for k in range(200)))
    with pytest.raises(common.SimError):
        refpath.load(p)
    p.write_text("time " + " ".join(refpath.SIGNALS) + "\n" + "0 1 2 3 4 5 6 7 x\n" * 200)
    with pytest.raises(ValueError):
        refpath.load(p)


@pytest.mark.parametrize("x,expect", [(0.3e-9, 0.3e-9), (T - 1e-12, -1e-12), (-1e-12, -1e-12),
                                      (T / 2, T / 2), (T / 2 + 1e-12, -T / 2 + 1e-12)])
def test_wrap(x, expect):
    assert refpath.wrap(x) == pytest.approx(expect, abs=1e-18)


def test_one_needs_exactly_one_crossing():
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    with pytest.raises(common.SimError):
        refpath.one(t, [0.0, 0.7, 0.0, 0.7, 0.0], 0.35, True, 0.0, "x")
    with pytest.raises(common.SimError):
        refpath.one(t, [0.0] * 5, 0.35, True, 0.0, "x")


def test_refpath_bench_loads_vmid_as_the_loop_does(tmp_path):
    text = refpath.deck(make_env(tmp_path), {"vmid": 0.35})
    parent = refpath.PARENT.read_text()
    nets = {"vmid", "refck", "rib", "rq", "rqb", "refck_late", "rlb"}
    touching = [(n, nodes, c) for n, nodes, c in refpath.parent_instances(parent) if nets & set(nodes)]
    assert {c for _, _, c in touching} >= {"qspd", "ref_buf", "bias_cgm", "cmp_sa"}
    for name, nodes, cell in touching:
        assert any(line.split()[:1] == [name] and line.split()[-1] == cell for line in text.splitlines()), name
    assert "uic" in text and ".ic v(vmid)=0.35" in text


def test_refpath_operating_point_run_leaves_the_comparator_out(tmp_path):
    text = refpath.deck(make_env(tmp_path))
    assert "cmp_sa" not in text.split(".control")[0].split("qlk_data_pin")[-1]
    assert "\nop\n" in text and "uic" not in text


PARENT = """* a parent
.subckt pll_analog vdd vss ref a b
+ c d
xone vdd vss ref a cell_a $ a comment
* a comment line
xtwo vdd vss a b
+ c d cell_b
xthree vdd vss d cell_a
.ends pll_analog
"""


def test_parent_instances_joins_continuations_and_skips_the_header():
    inst = refpath.parent_instances(PARENT)
    assert inst == [("xone", ["vdd", "vss", "ref", "a"], "cell_a"),
                    ("xtwo", ["vdd", "vss", "a", "b", "c", "d"], "cell_b"),
                    ("xthree", ["vdd", "vss", "d"], "cell_a")]


def test_neighbours_grounds_vss_and_renames():
    text = refpath.neighbours(PARENT, ("cell_a",), {"cell_a": "vdd_a"}, {"d": "dd"})
    assert text.split("\n")[:2] == ["xone vdd_a 0 ref a cell_a", "xthree vdd_a 0 dd cell_a"]


@pytest.mark.parametrize("text,match", [(PARENT, "cell_c"), ("* nothing\n", "no pll_analog"),
                                        (PARENT.replace("xtwo", "Rtwo"), "unexpected")])
def test_neighbours_refuses_a_missing_cell_or_a_garbled_parent(text, match):
    with pytest.raises(common.SimError, match=match):
        refpath.neighbours(text, ("cell_a", "cell_c"))


def op_log(values):
    return "".join(f"{k} = {v:e}\n" for k, v in values.items()) + "n.xbias.n1#di = 1.0e-08\nTotal analysis time = 1\n"


def test_start_point_reads_every_plain_node(tmp_path, monkeypatch):
    values = {"vbn": 0.34, "vmid": 0.352, "xbi.g1": 0.351, "vref_lf": 0.35, "vdd": 0.7}
    monkeypatch.setattr(common, "run_ngspice", lambda text, folder, name, **kw: op_log(values))
    found = refpath.start_point(make_env(tmp_path))
    assert found == pytest.approx(values)


@pytest.mark.parametrize("values,match", [({"vbn": 0.05, "vmid": 0.35, "xbi.g1": 0.35, "vref_lf": 0.35}, "not running"),
                                          ({"vbn": 0.34, "vmid": 0.35, "vref_lf": 0.35}, "xbi.g1")])
def test_start_point_refuses_a_dead_bias_or_a_missing_node(tmp_path, monkeypatch, values, match):
    monkeypatch.setattr(common, "run_ngspice", lambda text, folder, name, **kw: op_log(values))
    with pytest.raises(common.SimError, match=match):
        refpath.start_point(make_env(tmp_path))
