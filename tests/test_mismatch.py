import math
import re
from pathlib import Path

import numpy as np
import pytest

from qlk import common, mismatch

CELLS = """.subckt cmp_sa vdd vss inp inn ck az up
N1 up ck vss vss nmos_lvt nfin=2
.ends cmp_sa
.subckt ota vdd vss inp inn en gsel vbias out
N1 out inp vss vss nmos_lvt nfin=4
.ends ota
"""


def test_zero_crossing_interpolates_and_refuses_none_or_several():
    x = np.linspace(-0.3, 0.3, 601)
    assert mismatch.zero_crossing(x, 2e-4 * (x - 0.0123)) == pytest.approx(0.0123, abs=1e-9)
    assert mismatch.zero_crossing(x, -2e-4 * (x + 0.05)) == pytest.approx(-0.05, abs=1e-9)
    with pytest.raises(common.SimError, match="no zero"):
        mismatch.zero_crossing(x, 1 + x ** 2)
    with pytest.raises(common.SimError, match="several"):
        mismatch.zero_crossing(x, np.cos(20 * x))


def test_three_sigma_is_mean_plus_three_sample_sigmas():
    v = np.array([1.0, 3.0])              # mean 2, sample sigma sqrt(2)
    assert mismatch.three_sigma(v) == pytest.approx(2 + 3 * 2 ** 0.5)
    assert mismatch.three_sigma(-v) == pytest.approx(2 + 3 * 2 ** 0.5)
    for bad in ([1.0], [1.0, float("nan")]):
        with pytest.raises(common.SimError):
            mismatch.three_sigma(bad)


def test_worst_offset_takes_the_larger_in_either_order():
    small = np.array([0.0, 1e-3, -1e-3, 0.5e-3])
    large = np.array([0.0, 5e-3, -4e-3, 2e-3])
    for cases in ({"a": small, "b": large}, {"a": large, "b": small}):
        w = mismatch.worst_offset(cases)
        assert w["three_sigma"] == pytest.approx(mismatch.three_sigma(large[1:]))
        assert w["sigma"] == pytest.approx(np.std(large[1:], ddof=1))
    with pytest.raises(common.SimError):
        mismatch.worst_offset({})


def test_offsets_fold_the_divider_over_its_two_phases_and_keep_the_sign():
    T = mismatch.T
    nominal = {("refi", "rise"): 3.7923e-9, ("divi", "rise"): 2.2835e-9, ("divi", "fall"): 0.2837e-9}
    seed = {("refi", "rise"): 3.7923e-9 - 3e-12,
            ("divi", "rise"): 0.2835e-9 + 1.3e-12,           # the other phase, 1.3 ps late
            ("divi", "fall"): 2.2837e-9 - 0.4e-12}
    d = mismatch.offsets(nominal, seed)
    assert d[("refi", "rise")] == pytest.approx(-3e-12, abs=1e-16)
    assert d[("divi", "rise")] == pytest.approx(1.3e-12, abs=1e-16)
    assert d[("divi", "fall")] == pytest.approx(-0.4e-12, abs=1e-16)
    p = mismatch.placement(nominal)
    assert p[("refi", "rise")] == 0 and p[("divi", "rise")] == 0
    assert p[("divi", "fall")] == pytest.approx((0.2837e-9 - 2.2835e-9) % T)


def linear_chains(v0, kpd, weight, qspd, line, ota=None, cm=None, alias=None, a0=0.0, q_alias=None, bias=None):
    """chains() of a linear detector: output v0 + kpd * (DIV delay) + sum of edge terms; the OTA
    chains move it by ota[seed] (V), the qspd chains' common mode is cm[seed] (V).  The sampled
    ripple is a0 (V), a widened REF pulse's moves it by -alias[g] * kpd per s of width, a qspd
    copy's by q_alias[seed] (V)."""
    d = mismatch.DELTA
    ota, cm, alias, q_alias = ota or {}, cm or {}, alias or {}, q_alias or {}
    ch = {"nom": (1e-6, v0, 0.0, a0), "late": (0.0, v0 + kpd * d, 0.0, a0), "early": (0.0, v0 - kpd * d, 0.0, a0)}
    for g, x, gb, xb in mismatch.EVENTS:
        wc = weight[(g, x)] + weight[(gb, xb)]
        wk = (weight[(g, x)] - weight[(gb, xb)]) / 2
        ch[f"c_{g}_{x}"] = (0.0, v0 - wc * kpd * d, 0.0, a0)
        ch[f"k_{g}_{x}"] = (0.0, v0 - wk * kpd * d, 0.0, a0)
    for g in ("refi", "refq"):
        ch[f"w_{g}"] = (0.0, v0, 0.0, a0 - alias.get(g, 0.0) * kpd * mismatch.DWIDTH)
    for s, dt in qspd.items():
        ch[f"q{s}"] = (0.0, v0 - kpd * dt, cm.get(s, 0.0), a0 + q_alias.get(s, 0.0))
        ch[f"o{s}"] = (0.0, v0 + ota.get(s, 0.0), 0.0, a0)
    for k in mismatch.BIAS:
        ch[f"l_{k}"] = (0.0, v0 - line.get(k, 0.0) * kpd * mismatch.DBIAS, 0.0, a0)
    for s, dv in (bias or {}).items():
        ch[f"b{s}"] = (0.0, v0 - sum(line.get(k, 0.0) * kpd * dv[k] for k in mismatch.BIAS), 0.0, a0)
    return ch


def ideal_edges(w_ref=mismatch.T / 2, w_div=mismatch.T / 2):
    """Nominal edges: REF_I rising at 1 ns and DIV_I at 0.5 ns, pulses w_ref and w_div wide, the
    complements opposite, Q a quarter period later."""
    T = mismatch.T
    out = {}
    for g, base, w in (("refi", 1e-9, w_ref), ("refq", 2e-9, w_ref), ("divi", 0.5e-9, w_div), ("divq", 1.5e-9, w_div)):
        out[(g, "rise")], out[(g, "fall")] = base, base + w
        out[(g + "b", "fall")], out[(g + "b", "rise")] = base, base + w
    return {k: v % T for k, v in out.items()}


def test_phases_give_each_share_its_known_sign_and_size():
    kpd, v0 = 0.6e-3 / 1e-12, 0.3e-3          # V per s of DIV delay; the nominal chain's output
    weight = {(g, x): 0.0 for g in mismatch.SIGS for x in ("rise", "fall")}
    weight[("refi", "rise")] = 0.4
    weight[("divi", "rise")] = -0.3
    seeds = [1, 2]
    bias_dev = {1: {"vbn": 0.0, "vbp": 0.0, "vbias": 2e-3, "vmid": 0.0}, 2: dict.fromkeys(mismatch.BIAS, 0.0)}
    ch = linear_chains(v0, kpd, weight, {1: 2e-12, 2: -1e-12}, {"vbias": 0.25e-9},    # s per V
                       ota={1: 0.0, 2: 1.2e-3}, alias={"refi": 0.05, "refq": -0.02}, a0=0.12e-3,
                       q_alias={1: 0.3e-3}, bias=bias_dev)
    zero = {e: 0.0 for e in weight}
    dev = {1: {**zero, ("refi", "rise"): 10e-12, ("refq", "fall"): 30e-12},
           2: {**zero, ("divi", "rise"): 4e-12, ("refi", "fall"): 20e-12}}
    cmp_thr = np.array([0.9e-3, 2.1e-3, 0.9e-3])     # V referred to the detector's balance
    # REF_I 2 ps narrower than DIV_I: DIV_I's centre 1 ps later than its rise says
    nominal, totals, shares, parts = mismatch.phases(ch, dev, bias_dev, cmp_thr, seeds,
                                                     ideal_edges(mismatch.T / 2 - 1e-12, mismatch.T / 2 + 1e-12))
    assert parts["kpd"] == pytest.approx(kpd)
    # 0.9 mV less 0.3 mV mean and 0.12 mV sampled ripple, over 0.6 mV/ps, and the widths' 1 ps
    assert nominal == pytest.approx((0.9e-3 - v0 - 0.12e-3) / kpd + 1e-12)
    assert shares["qspd"] == pytest.approx([2e-12 - 0.5e-12, -1e-12])
    assert shares["bias"] == pytest.approx([0.5e-12, 0.0], abs=1e-18)
    assert shares["ota"] == pytest.approx([0.0, -2e-12], abs=1e-18)     # only through the detector's output
    assert shares["comparator"] == pytest.approx([2e-12, 0.0], abs=1e-18)   # 1.2 mV / 0.6 mV per ps
    # seed 1: REF_I's rise 10 ps late moves its centre 5 ps; seed 2: its fall 20 ps late, 10 ps
    assert shares["reference"] == pytest.approx([0.4 * 10e-12 - 5e-12, -10e-12], abs=1e-18)
    assert shares["divider"] == pytest.approx([0.0, -0.3 * 4e-12 + 2e-12], abs=1e-18)
    # REF_I 10 ps narrower and REF_Q 30 ps wider; REF_I 20 ps wider
    assert shares["fref_alias"] == pytest.approx([0.05 * -10e-12 - 0.02 * 30e-12, 0.05 * 20e-12], abs=1e-18)
    assert parts["alias"] == pytest.approx({"refi": 0.05, "refq": -0.02})
    assert totals == pytest.approx(nominal + sum(v for v in shares.values()))


# the detector's weights at tt (DR-48): a REF edge with its complement's, per ps
TT_WEIGHTS = {("refi", "rise"): 0.253, ("refi", "fall"): 0.253, ("refq", "rise"): 0.250, ("refq", "fall"): 0.242}


def tt_chains(kpd=0.4e-3 / 1e-12):
    """Linear chains with the tt weights split evenly between an edge and its complement's, DIV's
    mirrored, so that each side's weights add to 0.998."""
    weight = {}
    for (g, x), w in TT_WEIGHTS.items():
        xb = "fall" if x == "rise" else "rise"
        for side, sign in ((g, 1), ("div" + g[3:], -1)):
            weight[(side, x)] = weight[(side + "b", xb)] = sign * w / 2
    return linear_chains(0.0, kpd, weight, {1: 0.0}, {}, alias={"refi": 0.04, "refq": 0.03},
                         bias={1: dict.fromkeys(mismatch.BIAS, 0.0)})


def one_seed(dev):
    zero = {(g, x): 0.0 for g in mismatch.SIGS for x in ("rise", "fall")}
    nominal, totals, shares, _ = mismatch.phases(tt_chains(), {1: {**zero, **dev}},
                                                 {1: dict.fromkeys(mismatch.BIAS, 0.0)}, np.zeros(2), [1], ideal_edges())
    assert nominal == pytest.approx(0.0, abs=1e-18)
    return totals[0], {k: v[0] for k, v in shares.items()}


def test_a_trip_offset_leaves_the_reference_share_near_zero_and_a_rise_alone_does_not():
    d = 21e-12
    trip = {("refi", "rise"): d, ("refib", "fall"): d, ("refi", "fall"): -d, ("refib", "rise"): -d}
    total, shares = one_seed(trip)
    assert abs(shares["reference"]) < 0.01e-12               # (0.253 - 0.253) of 21 ps
    # the pulse 42 ps narrower: the aliased ripple's term alone
    assert shares["fref_alias"] == pytest.approx(-0.04 * 2 * d)
    assert total == pytest.approx(shares["fref_alias"], abs=0.01e-12)
    # the rise alone late (with its complement's fall): the centre moves half of it
    total, shares = one_seed({("refi", "rise"): d, ("refib", "fall"): d})
    assert shares["reference"] == pytest.approx(0.253 * d - d / 2)


def test_a_delay_common_to_every_ref_or_every_div_phase_cancels():
    for side in ("ref", "div"):
        d = 13e-12
        common_delay = {(g, x): d for g in mismatch.SIGS if g.startswith(side) for x in ("rise", "fall")}
        total, shares = one_seed(common_delay)
        # the weights add to 0.998, not 1: 0.2 % of the delay is left
        assert abs(shares["reference" if side == "ref" else "divider"]) < 0.003 * d, side
        assert abs(total) < 0.003 * d
        assert shares["fref_alias"] == 0.0


def test_div_i_centre_late_by_one_ps_moves_the_total_late():
    # DIV_I's rise and fall (and its complement's) 1 ps late: the loop moves the balance back by
    # its weight, the centre is 1 ps later
    dev = {("divi", "rise"): 1e-12, ("divib", "fall"): 1e-12, ("divi", "fall"): 1e-12, ("divib", "rise"): 1e-12}
    total, shares = one_seed(dev)
    assert shares["divider"] == pytest.approx(1e-12 - 2 * 0.253e-12)
    assert total == pytest.approx(0.494e-12)
    # swapped: the rise's and the fall's edges each on the other's edge give the same centre, but
    # a rise late and a fall early do not move it at all
    total, _ = one_seed({("divi", "rise"): 2e-12, ("divi", "fall"): 0.0})
    assert total == pytest.approx(1e-12 - 0.253e-12 / 2 * 2)
    total, _ = one_seed({("divi", "rise"): 1e-12, ("divi", "fall"): -1e-12})
    assert total == pytest.approx(0.0, abs=1e-18)


def test_the_bias_share_is_each_seeds_own_chain_not_the_lines_weights():
    kpd = 0.6e-3 / 1e-12
    weight = {(g, x): 0.0 for g in mismatch.SIGS for x in ("rise", "fall")}
    bias_dev = {1: {"vbn": -36e-3, "vbp": 89e-3, "vbias": -85e-3, "vmid": 0.0}, 2: dict.fromkeys(mismatch.BIAS, 0.0)}
    ch = linear_chains(0.0, kpd, weight, {1: 0.0, 2: 0.0}, {"vbp": 0.003e-9}, bias=bias_dev)
    ch["b1"] = (0.0, -8.4e-3, 0.0, 0.0)        # far from the weights' 0.27 ps: 14 ps late
    ch["b2"] = (0.0, 0.6e-3, 0.0, 0.0)         # 1 ps early
    zero = {e: 0.0 for e in weight}
    _, _, shares, _ = mismatch.phases(ch, {1: dict(zero), 2: dict(zero)}, bias_dev, np.zeros(3), [1, 2], ideal_edges())
    assert shares["bias"] == pytest.approx([14e-12, -1e-12])
    del ch["b2"]
    with pytest.raises(KeyError):
        mismatch.phases(ch, {1: dict(zero), 2: dict(zero)}, bias_dev, np.zeros(3), [1, 2], ideal_edges())


def test_phases_refuse_a_detector_the_wrong_way_round():
    weight = {(g, x): 0.0 for g in mismatch.SIGS for x in ("rise", "fall")}
    ch = linear_chains(0.0, -1e9, weight, {}, {})
    with pytest.raises(common.SimError, match="wrong way"):
        mismatch.phases(ch, {}, {}, np.zeros(1), [], ideal_edges())


def test_sampled_ripple_of_sines_through_the_pole():
    T, pole = mismatch.T, 12.6e6
    tau = 1 / (2 * math.pi * pole)
    t = np.linspace(0, 3 * T, 24001)
    for k, amp, phase in ((1, 10e-3, 0.3), (2, 4e-3, 1.1), (4, 1e-3, -2.0)):
        x = 0.25 + amp * np.sin(2 * math.pi * k * t / T + phase)
        for ts in (0.5e-9, 1.234e-9, 7.9e-9):
            h = 1 / complex(1, 2 * math.pi * k * tau / T)
            want = amp * abs(h) * math.sin(2 * math.pi * k * ts / T + phase + np.angle(h))
            assert mismatch.sampled_ripple(t, x, T, T, ts, pole) == pytest.approx(want, rel=1e-5)
    # a constant and a drift over the cycle leave nothing
    assert mismatch.sampled_ripple(t, 0.3 + 1e-3 * t / T, T, T, 1e-9, pole) == pytest.approx(0.0, abs=1e-15)


def test_sampled_ripple_of_a_square_wave():
    T, pole = mismatch.T, 12.6e6
    tau = 1 / (2 * math.pi * pole)
    e = 1e-16
    t = np.array([0.0, e, T / 2, T / 2 + e, T, T + e, 1.5 * T, 1.5 * T + e, 2 * T])
    x = np.array([0.0, 1, 1, 0, 0, 1, 1, 0, 0])
    top = 1 / (1 + math.exp(-T / (2 * tau)))           # the periodic response at the end of the high half
    assert mismatch.sampled_ripple(t, x, T, T, T / 2, pole) == pytest.approx(top - 0.5, rel=1e-6)
    assert mismatch.sampled_ripple(t, x, T, T, 0.0, pole) == pytest.approx(0.5 - top, rel=1e-6)
    # a slower pole leaves less: at f_ref about f_ref / pole times less than the square's swing
    assert 0 < mismatch.sampled_ripple(t, x, T, T, T / 2, pole / 2) < top - 0.5


def test_sampled_ripple_refuses_a_short_garbled_or_backward_waveform():
    T = mismatch.T
    t = np.linspace(0, 2 * T, 101)
    x = np.sin(t)
    for args in ((t[:40], x[:40], T), (t, x[:-1], T), (t[::-1], x, 0.0), (t, np.r_[x[:-1], np.nan], T)):
        with pytest.raises(common.SimError):
            mismatch.sampled_ripple(args[0], args[1], args[2], T, 1e-9, 12e6)
    with pytest.raises(common.SimError):
        mismatch.sampled_ripple(t, x, T, T, 1e-9, 0.0)


def ac_rows(r_series, c, r_source=32e3):
    """AC rows as comparator.read_ac() gives them: a source behind r_source loaded by the
    comparator's series R and shunt C, whose own pole from its pins is 1 / (2 pi r_series c)."""
    f = np.logspace(5, 9, 161)
    z = r_series + 1 / (2j * math.pi * f * c)
    pin = z / (r_source + z)
    return np.column_stack([f, np.abs(pin), np.ones_like(f), np.abs(pin / (1 + 2j * math.pi * f * r_series * c))])


def test_pin_pole_is_the_rc_from_the_comparators_own_pins():
    from qlk import comparator
    for r, c in ((750e3, 16e-15), (540e3, 33e-15)):
        rows = ac_rows(r, c)
        assert mismatch.pin_pole(rows) == pytest.approx(1 / (2 * math.pi * r * c), rel=2e-3)
        # from the sources, R_L is in the pole as well
        assert comparator.pole_and_loss(rows)[0] == pytest.approx(1 / (2 * math.pi * (r + 32e3) * c), rel=2e-3)
    with pytest.raises(common.SimError):
        mismatch.pin_pole(ac_rows(750e3, 16e-15)[:, :3])
    with pytest.raises(common.SimError):
        mismatch.pin_pole(ac_rows(750e3, 16e-15)[::-1])


def test_widened_moves_the_complement_as_a_trip_offset():
    w = mismatch.widened("refq", 40e-12)
    assert w == {("refq", "rise"): -20e-12, ("refq", "fall"): 20e-12,
                 ("refqb", "fall"): -20e-12, ("refqb", "rise"): 20e-12}
    with pytest.raises(common.SimError):
        mismatch.widened("divi", 40e-12)
    dev = {("refi", "rise"): 3e-12, ("refi", "fall"): -5e-12, ("refq", "rise"): -1e-12, ("refq", "fall"): 6e-12}
    assert mismatch.widths(dev) == pytest.approx((-8e-12, 7e-12))
    assert mismatch.sample_instant() == pytest.approx(mismatch.T / 8)


def test_worst_seeds_take_the_largest_totals_then_the_widest_pulses_each_once():
    seeds = [1, 2, 3, 4, 5, 6]
    totals = np.array([1.0, -9.0, 3.0, 8.0, -2.0, 0.5]) * 1e-12
    wide = np.array([[50, 1], [2, -3], [4, 5], [-10, 7], [1, -90], [70, 0]]) * 1e-12
    assert mismatch.worst_seeds(seeds, totals, wide, n=2) == [0, 2, 4, 5, 6]
    assert mismatch.worst_seeds(seeds, totals, wide, n=3) == [0, 2, 4, 3, 5, 6, 1]
    # the same seeds in the other order give the same list
    rev = seeds[::-1]
    assert mismatch.worst_seeds(rev, totals[::-1], wide[::-1], n=2) == [0, 2, 4, 5, 6]
    # a seed among both the largest totals and the widest pulses once
    wide2 = wide.copy()
    wide2[1] = [0, 200e-12]
    assert mismatch.worst_seeds(seeds, totals, wide2, n=2) == [0, 2, 4, 5]
    for bad in ((seeds, totals[:-1], wide), (seeds, totals, wide[:, :1]), (seeds, np.r_[totals[:-1], np.nan], wide),
                ([0] + seeds[1:], totals, wide)):
        with pytest.raises(common.SimError):
            mismatch.worst_seeds(*bad)


def test_vctrl_shift_is_the_offset_times_its_own_gain_in_the_worst_case():
    small = (np.array([0.0, 10e-3, -10e-3, 5e-3]), 2700.0, 0.64)
    large = (np.array([0.0, 10e-3, -10e-3, 5e-3]), 2700.0, 0.80)
    for cases in ({"a": small, "b": large}, {"a": large, "b": small}):
        assert mismatch.vctrl_shift(cases) == pytest.approx(0.8 * mismatch.three_sigma(small[0][1:]))
    with pytest.raises(common.SimError):
        mismatch.vctrl_shift({})


def test_instance_wires_by_port_name_and_refuses_an_unknown_port():
    line = mismatch.instance(CELLS, "c1", "cmp_sa", {"vdd": "vdd", "vss": "0", "inp": "ip", "inn": "in",
                                                       "vmid": "vr", "ck": "ck", "az": "az", "up": "u"}, "cmp_sa_s1")
    assert line == "Xc1 vdd 0 ip in ck az u cmp_sa_s1"
    with pytest.raises(common.SimError, match="port 'inn'"):
        mismatch.instance(CELLS, "c1", "cmp_sa", {"vdd": "vdd", "vss": "0", "inp": "ip", "ck": "ck",
                                                   "az": "az", "up": "u"})
    with pytest.raises(common.SimError, match="not in the netlist"):
        mismatch.instance(CELLS, "q", "qspd", {})


def test_read_table_refuses_missing_short_or_garbled_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("".join(f"{i} {i * 2}\n" for i in range(5)))
    assert mismatch.read_table(good, 2).shape == (5, 2)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1\n1 2\n2 3 4\n")
    with pytest.raises(common.SimError):
        mismatch.read_table(bad, 2)
    with pytest.raises(common.SimError):
        mismatch.read_table(tmp_path / "none.dat", 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1\n")
    with pytest.raises(common.SimError):
        mismatch.read_table(short, 2)


def test_ref_deviations_weigh_each_instances_own_draws():
    from qlk import variation
    text = "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\nN2 a a vdd vdd pmos_lvt nfin=8\n.ends {c}\n"
                   for c in mismatch.CELLS)
    w = [{("out", "rise"): 1e-9, ("out", "fall"): 0.0, ("outb", "rise"): 0.0, ("outb", "fall"): -2e-9},
         {("out", "rise"): 0.0, ("out", "fall"): 3e-9, ("outb", "rise"): 0.0, ("outb", "fall"): 0.0}]
    d = mismatch.ref_deviations(text, w, 7)
    one = [v for _, _, v in variation.draws(text, mismatch.CELLS, [7, 1])["ref_buf"]]
    two = [v for _, _, v in variation.draws(text, mismatch.CELLS, [7, 2])["ref_buf"]]
    assert one != two
    assert d[("refi", "rise")] == pytest.approx(1e-9 * one[0])
    assert d[("refi", "fall")] == pytest.approx(3e-9 * one[1])
    assert d[("refib", "fall")] == pytest.approx(-2e-9 * one[0])
    assert d[("refq", "rise")] == pytest.approx(1e-9 * two[0])
    with pytest.raises(common.SimError, match="changed"):
        mismatch.ref_deviations(text, w[:1], 7)


def fake_parts(monkeypatch, seeds_seen, folder):
    """main() on fakes of its simulations: a linear detector and small offsets."""
    from qlk import variation
    text = "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n"
                   for c in mismatch.CELLS + mismatch.NEIGHBOURS)
    n = len(variation.SEEDS)
    rng = np.random.default_rng(3)
    ota = {(g, t): (np.r_[0.0, rng.normal(0, 1e-3, n)], 2700.0, 0.64) for g in (1, 0) for t in (25.0, 0.0, 100.0)}
    monkeypatch.setattr(mismatch, "ota_offsets", lambda env, seeds: ota)
    levels = {s: {k: 0.35 + (1e-3 * s if k == "vbias" else 0.0) for k in mismatch.BIAS} for s in [0] + list(variation.SEEDS)}
    monkeypatch.setattr(mismatch, "bias_levels", lambda env, seeds: levels)
    monkeypatch.setattr(mismatch, "input_poles", lambda env: (12.6e6, 13.1e6))

    def cmp_offsets(env, seeds, pole):
        assert pole == 12.6e6                  # the servo's, from the 32 kohm sources
        return np.r_[0.0, rng.normal(0, 1e-3, n)]
    monkeypatch.setattr(mismatch, "cmp_offsets", cmp_offsets)
    nominal = {(g, x): (0.0 if x == "rise" else 2e-9) + (1e-9 if g in ("refq", "refqb") else 0.0)
               for g in mismatch.SIGS[:4] for x in ("rise", "fall")}
    # a trip offset: out's rise late and fall early, outb's opposite edges with them
    weights = [{("out", "rise"): 1e-9, ("out", "fall"): -1e-9, ("outb", "fall"): 1e-9, ("outb", "rise"): -1e-9}]
    monkeypatch.setattr(mismatch, "ref_edges", lambda env: (nominal, weights))
    div = {s: {(g, x): 5e-10 + s * 1e-13 for g in mismatch.SIGS[4:] for x in ("rise", "fall")}
           for s in [0] + list(variation.SEEDS)}
    monkeypatch.setattr(mismatch, "div_edges", lambda env, seeds: div)
    weight = {(g, x): 0.0 for g in mismatch.SIGS for x in ("rise", "fall")}

    def chains(env, nominal_edges, seeds, lv, pole, bias_dev):
        seeds_seen.extend(seeds)
        assert bias_dev[5]["vbias"] == pytest.approx(5e-3)
        assert set(nominal_edges) == {(g, x) for g in mismatch.SIGS for x in ("rise", "fall")}
        assert pole == 13.1e6                  # the pins', for the sampled ripple
        return linear_chains(0.0, 6e8, weight, {s: 0.0 for s in seeds}, {},
                             cm={s: 1e-3 * (s % 3 - 1) for s in seeds}, alias={"refi": 0.05, "refq": 0.02},
                             bias=bias_dev)
    monkeypatch.setattr(mismatch, "chains", chains)
    from qlk import wholechain

    def whole(env, seeds):
        assert seeds[0] == 0 and len(seeds) == 3
        return {s: {"phase_ps": 1.0 + 0.5 * s, "vctrl_fref_mv": 0.1 * (s + 1), "spur_fref_dbc": -70.0 + s}
                for s in seeds}
    monkeypatch.setattr(wholechain, "run", whole)
    return SimpleEnv(text, folder)


class SimpleEnv:
    def __init__(self, text, folder):
        self.netlist_text, self.netlist, self.ndiv, self.temp = text, "cells.spice", 32, 25.0
        self.dir = folder


def test_main_prints_every_figure_from_its_parts(monkeypatch, capsys, tmp_path):
    from qlk import variation
    seen = []
    env = fake_parts(monkeypatch, seen, tmp_path)
    assert mismatch.main(env, None) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    names = {"phase_error_3sigma_ps", "phase_error_mean_ps", "phase_error_sigma_ps", "nominal_ps",
             "ota_offset_3sigma_mv", "ota_offset_sigma_max_mv", "ota_offset_abs_mean_max_mv", "vctrl_shift_3sigma_mv",
             "cmp_threshold_3sigma_mv", "cm_spread_3sigma_mv", "ref_width_sigma_i_ps", "ref_width_sigma_q_ps",
             "ref_width_mean_i_ps", "ref_width_mean_q_ps", "ref_width_sigma_max_ps",
             "chain_agreement_max_ps", "chain_vctrl_fref_max_mv", "chain_spur_fref_max_dbc"}
    names |= {f"share_{k}_ps" for k in ("qspd", "ota", "comparator", "bias", "reference", "divider", "fref_alias")}
    assert set(out) == names
    assert seen == list(range(1, 31))
    # divider seeds 0.1 ps a seed late on every edge: the share is DIV_I's own lateness
    assert float(out["share_divider_ps"]) == pytest.approx(mismatch.three_sigma(np.arange(1, 31) * 0.1), rel=1e-6)
    assert float(out["share_ota_ps"]) == 0.0
    assert float(out["cm_spread_3sigma_mv"]) == pytest.approx(
        mismatch.three_sigma([s % 3 - 1 for s in range(1, 31)]), rel=1e-5)
    # the trip offsets leave the centres, so no reference share; the widths narrow by twice the draw
    assert float(out["share_reference_ps"]) == 0.0
    width = {inst: np.array([-2e-9 * variation.draws(env.netlist_text, mismatch.CELLS, [s, inst])["ref_buf"][0][2]
                             for s in range(1, 31)]) for inst in (1, 2)}
    assert float(out["ref_width_sigma_i_ps"]) == pytest.approx(np.std(width[1], ddof=1) * 1e12, rel=1e-5)
    assert float(out["ref_width_sigma_q_ps"]) == pytest.approx(np.std(width[2], ddof=1) * 1e12, rel=1e-5)
    assert float(out["ref_width_mean_q_ps"]) == pytest.approx(np.mean(width[2]) * 1e12, rel=1e-5)
    assert float(out["ref_width_sigma_max_ps"]) == max(float(out["ref_width_sigma_i_ps"]), float(out["ref_width_sigma_q_ps"]))
    assert float(out["share_fref_alias_ps"]) == pytest.approx(
        mismatch.three_sigma(0.05 * width[1] + 0.02 * width[2]) * 1e12, rel=1e-5)
    rows = (tmp_path / "mismatch_seeds.txt").read_text().splitlines()
    assert len(rows) == 31 and rows[0].split()[:2] == ["seed", "total_ps"] and rows[0].split()[-1] == "width_q_ps"
    assert float(rows[5].split()[-2]) == pytest.approx(width[1][4] * 1e12, abs=1e-3)


def test_agreement_of_whole_chains_with_the_sums():
    r = {"seeds": [1, 2, 3], "nominal": 1.5e-12, "totals": np.array([7.9e-12, -2.0e-12, 3.6e-12])}
    a = mismatch.agreement(r, {0: {"phase_ps": 2.6}, 2: {"phase_ps": -1.0}, 1: {"phase_ps": 7.9}})
    assert list(a) == [0, 2, 1]
    assert a[0][2] == pytest.approx(1.1e-12) and a[2][2] == pytest.approx(1.0e-12) and a[1][2] == pytest.approx(0.0)
    assert a[2][1] == pytest.approx(-2.0e-12)          # seed 2's own total, not its position's
    with pytest.raises(common.SimError, match="nominal"):
        mismatch.agreement(r, {1: {"phase_ps": 7.9}})
    with pytest.raises(common.SimError, match="did not run"):
        mismatch.agreement(r, {0: {"phase_ps": 2.6}, 9: {"phase_ps": 1.0}})
    with pytest.raises(common.SimError, match="no balance"):
        mismatch.agreement(r, {0: {"phase_ps": float("nan")}})


def test_main_prints_the_worst_chains_figures(monkeypatch, capsys, tmp_path):
    env = fake_parts(monkeypatch, [], tmp_path)
    assert mismatch.main(env, None) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    r = mismatch.results(fake_parts(monkeypatch, [], tmp_path))      # the same draws again
    picked = mismatch.worst_seeds(r["seeds"], r["totals"], r["widths"], n=1)
    worst = max(abs(1.0 + 0.5 * s - (r["nominal"] if s == 0 else r["totals"][s - 1]) * 1e12) for s in picked)
    assert float(out["chain_agreement_max_ps"]) == pytest.approx(worst, rel=1e-4)
    assert float(out["chain_vctrl_fref_max_mv"]) == pytest.approx(0.1 * (max(picked) + 1), rel=1e-4)
    assert float(out["chain_spur_fref_max_dbc"]) == pytest.approx(-70.0 + max(picked), rel=1e-4)
    with pytest.raises(common.SimError, match="unknown"):
        mismatch.main(env, type("A", (), {"rest": ["allchain"]})())


def test_results_keep_each_seeds_parts_for_the_whole_chains(monkeypatch, tmp_path):
    env = fake_parts(monkeypatch, [], tmp_path)
    r = mismatch.results(env)
    assert r["seeds"] == list(range(1, 31)) and r["totals"].shape == (30,) and r["widths"].shape == (30, 2)
    assert set(r["shares"]) == {"qspd", "ota", "comparator", "bias", "reference", "divider", "fref_alias"}
    assert r["totals"] == pytest.approx(r["nominal"] + sum(r["shares"].values()))
    d = mismatch.seed_deviations(r, 7)
    assert d == r["deviations"][7] and d is not r["deviations"][7]
    assert d == mismatch.edge_deviations(env.netlist_text, r["ref_weights"], r["div"], 7)
    assert (d[("refi", "fall")] - d[("refi", "rise")], d[("refq", "fall")] - d[("refq", "rise")]) == \
        pytest.approx(tuple(r["widths"][6]))
    assert d[("divq", "rise")] == pytest.approx(7e-13)
    with pytest.raises(common.SimError):
        mismatch.seed_deviations(r, 31)
    picked = mismatch.worst_seeds(r["seeds"], r["totals"], r["widths"])
    assert picked[0] == 0 and 4 <= len(picked) <= 7 and len(set(picked)) == len(picked)


def test_edge_deviations_are_the_seeds_ref_draws_and_divider_offsets():
    from qlk import variation
    text = "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n" for c in mismatch.CELLS)
    w = [{("out", "rise"): 1e-9, ("out", "fall"): 2e-9, ("outb", "rise"): 3e-9, ("outb", "fall"): 4e-9}]
    div = {0: {("divi", "rise"): 1e-9, ("divi", "fall"): 3e-9}, 4: {("divi", "rise"): 1.002e-9, ("divi", "fall"): 3.5e-9}}
    d = mismatch.edge_deviations(text, w, div, 4)
    draw = variation.draws(text, mismatch.CELLS, [4, 2])["ref_buf"][0][2]
    assert d[("refq", "fall")] == pytest.approx(2e-9 * draw)
    assert d[("divi", "rise")] == pytest.approx(2e-12) and d[("divi", "fall")] == pytest.approx(0.5e-9)
    with pytest.raises(common.SimError):
        mismatch.edge_deviations(text, w, div, 5)


def test_main_refuses_a_netlist_without_a_cell(monkeypatch, tmp_path):
    env = fake_parts(monkeypatch, [], tmp_path)
    env.netlist_text = env.netlist_text.replace(".subckt div2_iq", ".subckt div2_other")
    with pytest.raises(common.SimError, match="div2_iq"):
        mismatch.main(env, None)


def test_ota_temps_take_the_corners_own_temperature_once():
    class Env:
        temp = 100.0
    assert mismatch.ota_temps(Env()) == [100.0, 0.0]
    Env.temp = 25.0
    assert mismatch.ota_temps(Env()) == [25.0, 0.0, 100.0]
    Env.temp = 0.0
    assert mismatch.ota_temps(Env(), (100, 0)) == [0.0, 100.0]


def test_copy_starts_map_one_copy_onto_every_copy_and_keep_shared_nodes():
    op = {"o_0": 0.35, "xo_0.n1": 0.2, "xo_0.n1#d": 0.1, "vbias": 0.34, "o_01": 7.0}
    start = mismatch.copy_starts(op, [0, 3, 10])
    assert start["o_3"] == 0.35 and start["o_10"] == 0.35 and start["o_0"] == 0.35
    assert start["xo_3.n1"] == 0.2 and start["xo_10.n1"] == 0.2
    assert start["vbias"] == 0.34
    assert not any("#" in k for k in start)
    assert "o_31" not in start and start["o_01"] == 7.0        # _01 is not copy 0
    chain = mismatch.copy_starts({"op_nom": 0.3, "xpd_nom.sp": 0.5}, ["nom", "q2"], "nom")
    assert chain == {"op_nom": 0.3, "op_q2": 0.3, "xpd_nom.sp": 0.5, "xpd_q2.sp": 0.5}


def test_card_lists_every_node_once_and_refuses_none():
    text = mismatch.card(".nodeset", {f"n{i}": i * 0.1 for i in range(10)})
    lines = text.splitlines()
    assert lines[0].startswith(".nodeset v(") and lines[1].startswith("+ v(")
    assert sum(line.count("v(") for line in lines) == 10
    assert "v(n9)=0.9" in text
    with pytest.raises(common.SimError):
        mismatch.card(".ic", {})


def test_rebase_moves_a_later_deck_by_its_own_nom():
    first = {"nom": (1.0e-7, 0.010), "q1": (1.5e-7, 0.012)}
    later = {"nom": (1.2e-7, 0.011), "late": (2.2e-7, 0.031)}
    for out in (mismatch.rebase([first, later]),):
        assert out["nom"] == first["nom"] and out["q1"] == first["q1"]
        assert out["late"][0] == pytest.approx(2.0e-7) and out["late"][1] == pytest.approx(0.030)
    swapped = mismatch.rebase([later, first])
    assert swapped["nom"] == later["nom"]
    assert swapped["q1"][0] == pytest.approx(1.7e-7)
    with pytest.raises(common.SimError, match="nom"):
        mismatch.rebase([first, {"late": (0.0, 0.0)}])
    with pytest.raises(common.SimError, match="two decks"):
        mismatch.rebase([first, {"nom": (0.0, 0.0), "q1": (0.0, 0.0)}])


def fake_ota_runs(offsets, r_seen, decks):
    """A run_ngspice for ota_offsets: each wrdata line's columns, copy s crossing zero at
    offsets[s] (V) with 1e-4 A/V, v(dlf) at r_seen times the nominal's current."""
    def run(deck, folder, name="run", allow=(), tstop=None):
        decks[name] = deck
        x = np.arange(-mismatch.OTA_SPAN, mismatch.OTA_SPAN + 1e-9, mismatch.OTA_STEP)
        for line in deck.splitlines():
            if line.startswith("wrdata "):
                words = line.split()
                cols = [x]
                for w in words[2:]:
                    if w == "v(dlf)":
                        cols.append(r_seen * 1e-4 * (x - offsets[0]))
                    else:
                        cols.append(1e-4 * (x - offsets[int(w[5:-1])]))
                Path(folder).mkdir(parents=True, exist_ok=True)
                np.savetxt(Path(folder) / words[1], np.column_stack(cols))
        return ""
    return run


def test_ota_offsets_keep_every_copy_in_order_whatever_the_decks(tmp_path, monkeypatch):
    cells = "".join(f".subckt {c} vdd vss inp inn en gsel vbias out\nN1 out inp vss vss nmos_lvt nfin=2\n.ends {c}\n"
                    for c in ("ota",))
    cells += ".subckt bias_cgm vdd vss en vbn vbp vbias vmid\nN1 vbn en vss vss nmos_lvt nfin=2\n.ends bias_cgm\n"
    cells += ".subckt loop_filter vdd vss in park vmid vref vref_lf vctrl\nR1 in vctrl 1k\n.ends loop_filter\n"
    cells += "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n"
                     for c in mismatch.CELLS if c not in ("ota", "bias_cgm"))

    class Env:
        netlist_text, dir, temp, vdd = cells, tmp_path, 25.0, 0.7
        header, netlist = tmp_path / "h", tmp_path / "c"

    offsets = {0: 0.2e-3, 1: -13.1e-3, 2: 7.4e-3, 3: 0.9e-3, 4: -2.2e-3}
    op = {"o_0": 0.35, "xo_0.n1": 0.2, "vbias": 0.34, "lfin": 0.35, "xof.n1": 0.1, "xlf.a": 0.3, "vctrl": 0.35}
    monkeypatch.setattr(mismatch, "run_op", lambda env, body, name, options="": dict(op))
    for size in (1, 3, 5):
        decks = {}
        monkeypatch.setattr(mismatch.common, "run_ngspice", fake_ota_runs(offsets, 2741.0, decks))
        out = mismatch.ota_offsets(Env(), [1, 2, 3, 4], size=size)
        assert sorted(out) == [(0, 0.0), (0, 25.0), (0, 100.0), (1, 0.0), (1, 25.0), (1, 100.0)]
        for v, r, g in out.values():
            assert v == pytest.approx([offsets[s] for s in range(5)], abs=1e-9)
            assert r == pytest.approx(2741.0, rel=1e-6)
            assert g == pytest.approx(2741.0 * 1e-4, rel=1e-6)
        assert len(decks) == 2 * -(-5 // size)
        for name, deck in decks.items():
            nominal = "Xo_0 " in deck
            assert ("Xlf " in deck) == nominal and ("v(lfin)" in deck) == nominal and ("v(xof.n1)" in deck) == nominal
            assert "v(vbias)=0.34" in deck and deck.count("Xb ") == 1
    with pytest.raises(common.SimError):
        mismatch.ota_offsets(Env(), [1], size=0)


def test_ota_offsets_fail_on_a_missing_sweep(tmp_path, monkeypatch):
    class Env:
        netlist_text = (".subckt ota vdd vss inp inn en gsel vbias out\nN1 out inp vss vss nmos_lvt nfin=2\n.ends ota\n"
                        ".subckt bias_cgm vdd vss en vbn vbp vbias vmid\nN1 vbn en vss vss nmos_lvt nfin=2\n.ends bias_cgm\n"
                        ".subckt loop_filter vdd vss in park vmid vref vref_lf vctrl\nR1 in vctrl 1k\n.ends loop_filter\n"
                        + "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n"
                                  for c in mismatch.CELLS if c not in ("ota", "bias_cgm")))
        dir, temp, vdd = tmp_path, 25.0, 0.7
        header, netlist = tmp_path / "h", tmp_path / "c"

    monkeypatch.setattr(mismatch, "run_op", lambda env, body, name, options="": {"o_0": 0.35, "vbias": 0.34})
    good = fake_ota_runs({0: 0.0, 1: 1e-3, 2: -1e-3}, 2741.0, {})

    def lose_one(deck, folder, name="run", allow=(), tstop=None):
        if name != "ota_g0_2":
            return good(deck, folder, name)
        return ""

    monkeypatch.setattr(mismatch.common, "run_ngspice", lose_one)
    with pytest.raises(common.SimError, match="no data file"):
        mismatch.ota_offsets(Env(), [1, 2], size=1)


def test_chains_in_several_decks_give_each_chain_against_its_own_nom(tmp_path, monkeypatch):
    cells = (".subckt qspd vdd vss refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn\n"
             "N1 outp refi vss vss nmos_lvt nfin=2\n.ends qspd\n"
             ".subckt ota vdd vss inp inn en gsel vbias out\nN1 out inp vss vss nmos_lvt nfin=2\n.ends ota\n")
    cells += "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n"
                     for c in mismatch.CELLS if c not in ("qspd", "ota"))

    class Env:
        netlist_text, dir, vdd, ndiv = cells, tmp_path, 0.7, 32
        header, netlist = tmp_path / "h", tmp_path / "c"

    nominal = {(g, x): (0.3e-9 if x == "rise" else 2.3e-9) for g in mismatch.SIGS for x in ("rise", "fall")}
    levels = dict.fromkeys(mismatch.BIAS, 0.35)
    monkeypatch.setattr(mismatch, "run_op", lambda env, body, name, options="": {"op_nom": 0.3, "xpd_nom.sp": 0.5})
    truth = {}
    decks = {}

    pole, T = 12e6, mismatch.T
    tau = 1 / (2 * math.pi * pole)
    t_s = mismatch.CHAIN_T0 + T / 8

    def run(deck, folder, name="run", allow=(), tstop=None):
        decks[name] = deck
        shift = 1e-9 * len(decks)                      # each deck's own grid error, the same on its chains
        out = []
        tags = re.findall(r"^\.meas tran i_(\S+) ", deck, re.M)
        for tag in tags:
            truth.setdefault(tag, 1e-7 * (sum(map(ord, tag)) % 17))
            out.append(f"i_{tag} = {truth[tag] + shift:.9e}\nv_{tag} = {2 * truth[tag] + shift:.9e}\n"
                       f"m_{tag} = {3 * truth[tag] + shift:.9e}")
        # each chain's output rippled at f_ref by 1e4 times its truth, in phase with the sampling
        # instant once through the pole, beside the deck's own grid error
        words = re.search(r"^wrdata (\S+) (.*)$", deck, re.M).groups()
        assert words[0] == f"{name}.dat" and words[1].split() == [f"v(pd_{t})" for t in tags]
        assert "set wr_singlescale" in deck
        t = np.linspace(0, tstop, 4001)
        phase = 2 * math.pi * (t - t_s) / T + math.atan(2 * math.pi * tau / T)
        cols = [t] + [0.3 + (1e4 * truth[g] + shift) * np.cos(phase) for g in tags]
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / words[0], np.column_stack(cols))
        return "\n".join(out)

    monkeypatch.setattr(mismatch.common, "run_ngspice", run)
    monkeypatch.setattr(mismatch, "CHAINS_A_DECK", 4)
    seeds = list(range(1, 11))
    bias_dev = {s: {k: (1e-3 * s if k == "vbias" else -2e-3 * s if k == "vbp" else 0.0) for k in mismatch.BIAS}
                for s in seeds}
    ch = mismatch.chains(Env(), nominal, seeds, levels, pole, bias_dev)
    names = {"nom", "late", "early", "w_refi", "w_refq"} | {f"q{s}" for s in seeds} | {f"o{s}" for s in seeds}
    names |= {f"b{s}" for s in seeds}
    text = "\n".join(decks.values())
    assert re.search(r"^Vvbias_b3 vbias_b3 vbias 3\.000000e-03$", text, re.M)
    assert re.search(r"^Vvbp_b3 vbp_b3 vbp -6\.000000e-03$", text, re.M)
    assert re.search(r"^Xpd_b3 .* vbp_b3 vbn_b3 vmid_b3 ", text, re.M)
    names |= {f"l_{k}" for k in mismatch.BIAS}
    names |= {f"{p}_{g}_{x}" for p in "ck" for g, x, _, _ in mismatch.EVENTS}
    assert set(ch) == names
    gain = 1 / math.hypot(1, 2 * math.pi * tau / T)       # the pole's at f_ref
    for t in names:
        assert ch[t][0] - ch["nom"][0] == pytest.approx(truth[t] - truth["nom"], abs=1e-15)
        assert ch[t][1] - ch["nom"][1] == pytest.approx(2 * (truth[t] - truth["nom"]), abs=1e-15)
        assert ch[t][2] - ch["nom"][2] == pytest.approx(3 * (truth[t] - truth["nom"]), abs=1e-15)
        assert ch[t][3] - ch["nom"][3] == pytest.approx(gain * 1e4 * (truth[t] - truth["nom"]), rel=1e-4, abs=1e-9)
    assert ch["nom"][3] == pytest.approx(gain * (1e4 * truth["nom"] + 1e-9), rel=1e-4)
    moved = [d for d in decks.values() if re.search(r"^Xpd_w_refi ", d, re.M)]
    assert len(moved) == 1 and re.search(r"^Xpd_late ", moved[0], re.M) and re.search(r"^Xpd_w_refq ", moved[0], re.M)
    assert len(decks) > 2 and all(re.search(r"^Xpd_nom ", d, re.M) for d in decks.values())
    for d in decks.values():
        for cell, inst, tag in (("qspd", "pd", "q"), ("ota", "o", "o")):
            held = set(re.findall(rf"^\.subckt {cell}_s(\d+) ", d, re.M))
            used = set(re.findall(rf"^X{inst}_{tag}(\d+) ", d, re.M))
            assert held == used
        # every chain's common mode against its own VMID line
        assert all(re.search(rf"^Bc{t} cm_{t} 0 V = \(v\(op_{t}\) \+ v\(on_{t}\)\) / 2 - v\(vmid(_{t})?\)", d, re.M)
                   for t in re.findall(r"^\.meas tran i_(\S+) ", d, re.M))
        moved = bool(re.search(r"^Xpd_(late|early|c_|k_)", d, re.M))
        assert not (moved and re.search(r"^Xpd_(q\d|l_)", d, re.M))


def test_ref_weights_against_each_decks_own_reference_unit(tmp_path, monkeypatch):
    from qlk import variation
    cells = (".subckt ref_ppf vdd vss ref ppi ppq ppl\nR1 ref ppi 1k\n.ends ref_ppf\n"
             ".subckt ref_buf vdd vss in out outb\n"
             + "".join(f"N{k} out in vss vss nmos_lvt nfin={2 + k}\n" for k in range(7)) + ".ends ref_buf\n")
    cells += "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n"
                     for c in mismatch.CELLS if c != "ref_buf")

    class Env:
        netlist_text, dir, vdd = cells, tmp_path, 0.7
        header, netlist = tmp_path / "h", tmp_path / "c"

    sigmas = [float(variation.sigma(2 + k)) for k in range(7)]
    late = {k: (k - 3) * 1e-9 for k in range(7)}          # s per V on every edge of unit p<k>
    monkeypatch.setattr(mismatch, "run_op", lambda env, body, name, options="": {"ref_0": 0.3, "xbi_0.x1": 0.35})

    def run(deck, folder, name="run", allow=(), tstop=None):
        grid = 1e-13 * int(name.split("_")[1])             # each deck's own grid error
        out = []
        for g, x, tag in re.findall(r"^\.meas tran e_(\w+?)_(rise|fall)_(\w+) ", deck, re.M):
            t = 3e-9 + (0.1e-9 if x == "fall" else 0.0) + grid
            if tag.startswith("p"):
                t += late[int(tag[1:])] * sigmas[int(tag[1:])]
            out.append(f"e_{g}_{x}_{tag} = {t + 16e-9:.12e}")
        assert name != "ref_0" or "Xbq_n " in deck
        return "\n".join(out)

    monkeypatch.setattr(mismatch.common, "run_ngspice", run)
    for size in (1, 3, 7):
        nominal, weights = mismatch.ref_edges(Env(), size=size)
        assert set(nominal) == {(g, x) for g in mismatch.SIGS[:4] for x in ("rise", "fall")}
        assert nominal[("refi", "fall")] - nominal[("refi", "rise")] == pytest.approx(0.1e-9, abs=1e-18)
        assert len(weights) == 7
        for k, w in enumerate(weights):
            assert set(w) == {(o, x) for o in ("out", "outb") for x in ("rise", "fall")}
            assert all(v == pytest.approx(late[k], abs=1e-15) for v in w.values())
    with pytest.raises(common.SimError):
        mismatch.ref_edges(Env(), size=0)


def cmp_cells():
    return (".subckt cmp_sa vdd vss inp inn ck az up\nN1 up ck vss vss nmos_lvt nfin=2\n.ends cmp_sa\n"
            + "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n"
                      for c in mismatch.CELLS if c != "cmp_sa"))


def servo_result(deck, thresholds, bad=None):
    """A log of cmp_deck's measures: each copy's servo holding its threshold in a 0.2 mV limit cycle."""
    bad = bad or {}
    out = []
    for s in (int(x) for x in re.findall(r"^\.meas tran thr(\d+) ", deck, re.M)):
        t = thresholds[s]
        umin = bad.get(s, 0.01)
        out.append(f"thr{s} = {t:.9e}\nvmax{s} = {t + 1e-4:.9e}\nvmin{s} = {t - 1e-4:.9e}\n"
                   f"umax{s} = 0.69\numin{s} = {umin}")
    return "\n".join(out)


def test_comparator_thresholds_found_in_decks_of_any_size(tmp_path, monkeypatch):
    class Env:
        netlist_text, dir, vdd = cmp_cells(), tmp_path, 0.7
        header, netlist = tmp_path / "h", tmp_path / "c"

    trips = {s: (0.37 * ((7 * s) % 11) - 1.9) * 1e-3 for s in range(11)}
    sizes = []

    def run(deck, folder, name="run", allow=(), tstop=None):
        sizes.append(len(re.findall(r"^Xc_\d+ ", deck, re.M)))
        # each copy's own servo on its own R_L sources, about VMID
        for s in re.findall(r"^Xc_(\d+) ", deck, re.M):
            assert re.search(rf"^Xc_{s} vdd 0 inp_{s} inn_{s} ck az up_{s} cmp_sa(_s{s})?$", deck, re.M)
            assert f"Bp_{s} sp_{s} 0 V = v(vcm) + v(s_{s}) / 2" in deck
            assert f"Bs_{s} s_{s} 0 V = v(vd_{s}) - {1 / (2 * math.pi * 12.6e6) / 1e-6:.6e} * v(rt_{s})" in deck
            assert f"v(xc_{s}.q)=0" in deck
        assert "Vcm vcm 0 {vdd/2}" in deck and tstop is not None
        return servo_result(deck, trips)

    monkeypatch.setattr(mismatch.common, "run_ngspice", run)
    for size in (1, 4, 11):
        sizes.clear()
        got = mismatch.cmp_offsets(Env(), list(range(1, 11)), size=size, pole=12.6e6)
        assert got == pytest.approx([trips[s] for s in range(11)], abs=1e-12)
        assert max(sizes) == size and len(sizes) == -(-11 // size)

    monkeypatch.setattr(mismatch.common, "run_ngspice",
                        lambda deck, folder, name="run", allow=(), tstop=None: servo_result(deck, trips, {3: 0.6}))
    with pytest.raises(common.SimError, match="copy 3"):
        mismatch.cmp_offsets(Env(), list(range(1, 11)), size=4, pole=12.6e6)
    monkeypatch.setattr(mismatch.common, "run_ngspice",
                        lambda deck, folder, name="run", allow=(), tstop=None: servo_result(deck, trips).replace("thr5 =", "thr5x ="))
    with pytest.raises(common.SimError, match="thr5"):
        mismatch.cmp_offsets(Env(), list(range(1, 11)), size=4, pole=12.6e6)


def test_divider_edges_from_decks_of_any_size(tmp_path, monkeypatch):
    cells = ".subckt div2_iq vdd vss ck divi divib divq divqb\nN1 divi ck vss vss nmos_lvt nfin=2\n.ends div2_iq\n"
    cells += "".join(f".subckt {c} vdd vss a\nN1 a a vss vss nmos_lvt nfin=2\n.ends {c}\n"
                     for c in mismatch.CELLS if c != "div2_iq")

    class Env:
        netlist_text, dir, vdd = cells, tmp_path, 0.7
        header, netlist = tmp_path / "h", tmp_path / "c"

    monkeypatch.setattr(mismatch, "run_op", lambda env, body, name, options="": {"ck_0": 0.7, "xdq_0.m": 0.1})
    counts = []

    def run(deck, folder, name="run", allow=(), tstop=None):
        found = re.findall(r"^\.meas tran (e_(\w+?)_(rise|fall)_(\d+)) ", deck, re.M)
        counts.append(len({s for *_, s in found}))
        assert all(f"v(ck_{s})=0.7" in deck for *_, s in found)
        return "\n".join(f"{n} = {2e-9 + int(s) * 1e-13 + (1e-10 if x == 'fall' else 0):.9e}" for n, g, x, s in found)

    monkeypatch.setattr(mismatch.common, "run_ngspice", run)
    for size in (1, 3):
        counts.clear()
        got = mismatch.div_edges(Env(), list(range(7)), size=size)
        assert sorted(got) == list(range(7)) and max(counts) == size
        for s in range(7):
            assert got[s][("divq", "rise")] == pytest.approx(2e-9 + s * 1e-13, abs=1e-18)
            assert got[s][("divib", "fall")] == pytest.approx(2.1e-9 + s * 1e-13, abs=1e-18)

    def short(deck, folder, name="run", allow=(), tstop=None):
        return run(deck, folder, name).replace("e_divq_rise_5 =", "e_divq_rise_5 = failed\nx =")

    monkeypatch.setattr(mismatch.common, "run_ngspice", short)
    with pytest.raises(common.SimError, match="e_divq_rise_5"):
        mismatch.div_edges(Env(), list(range(7)), size=3)


def test_groups_keep_order_and_refuse_no_size():
    assert mismatch.groups(range(5), 2) == [[0, 1], [2, 3], [4]]
    with pytest.raises(common.SimError):
        mismatch.groups([1], 0)
    assert mismatch.joined([{1: "a"}, {2: "b"}]) == {1: "a", 2: "b"}
    with pytest.raises(common.SimError, match="two decks"):
        mismatch.joined([{1: "a"}, {1: "b"}])


def _pulse_level(line, t):
    """The level of a PULSE(V1 V2 TD TR TF PW PER) line at time t (edges taken as steps at their middle)."""
    import re as _re
    v1, v2, td, tr, tf, pw, per = (float(x) for x in _re.search(r"PULSE\(([^)]*)\)", line).group(1).split())
    if t < td + tr / 2:
        return v1
    ph = (t - td) % per
    return v2 if tr / 2 <= ph < tr + pw + tf / 2 else v1


def test_pulses_start_each_signal_where_its_periodic_waveform_is():
    # I rises at 0 and falls at T/2; its complement the other way; Q a quarter later
    T = mismatch.T
    place = {}
    for g, r in (("refi", 0.0), ("refq", T / 4), ("divi", 0.0), ("divq", T / 4)):
        place[(g, "rise")], place[(g, "fall")] = r, (r + T / 2) % T
        place[(g + "b", "rise")], place[(g + "b", "fall")] = (r + T / 2) % T, r
    lines = {ln.split()[1].rsplit("_", 1)[0]: ln for ln in mismatch.pulses("x", 0.7, place)}
    t0 = mismatch.CHAIN_T0
    # before the first edges: I and Q low, their complements high (one switch of each pair on)
    for g, want in (("refi", 0.0), ("refib", 0.7), ("refq", 0.0), ("refqb", 0.7), ("divib", 0.7)):
        assert _pulse_level(lines[g], 0.0) == want, g
    # the edges themselves where the placement puts them, in the first and a later cycle
    for k in (0, 3):
        base = t0 + k * T
        assert _pulse_level(lines["refi"], base + 0.1 * T) == 0.7
        assert _pulse_level(lines["refib"], base + 0.1 * T) == 0.0
        assert _pulse_level(lines["refib"], base + 0.6 * T) == 0.7
        assert _pulse_level(lines["refqb"], base + 0.3 * T) == 0.0
        assert _pulse_level(lines["refqb"], base + 0.8 * T) == 0.7
        assert _pulse_level(lines["refq"], base + 0.8 * T) == 0.0
