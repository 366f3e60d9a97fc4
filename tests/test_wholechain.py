import math
from types import SimpleNamespace

import numpy as np
import pytest

from qlk import common, wholechain

T = wholechain.T
VDD = 0.7


def pulse_wave(t, rise, width, period=T, tr=10e-12):
    """A periodic 0..VDD pulse rising at rise + k period, with linear edges of tr (0-100 %)."""
    x = (t - rise + tr / 2) % period
    up = np.clip(x / tr, 0, 1)
    down = np.clip((x - width) / tr, 0, 1)
    return VDD * (up - down)


def test_crossings_interpolate_both_ways():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.2, 0.6, 0.2, 0.0])
    assert wholechain.crossings(t, y, 0.35, True) == pytest.approx([1.375])
    assert wholechain.crossings(t, y, 0.35, False) == pytest.approx([2.625])
    with pytest.raises(common.SimError):
        wholechain.crossings(t[::-1], y, 0.35, True)           # time not rising
    with pytest.raises(common.SimError):
        wholechain.crossings(t, np.array([0, 0.2, np.nan, 0.2, 0]), 0.35, True)


def test_centre_phase_weighs_both_edges_and_keeps_the_sign():
    # REF_I 1.90 ns wide from 0.5 ns, DIV_I 2.00 ns wide from 0.55 ns: rises 50 ps apart, centres 100 ps
    t = np.linspace(0, 12 * T, 48001)
    r = pulse_wave(t, 0.5e-9, 1.90e-9)
    d = pulse_wave(t, 0.55e-9, 2.00e-9)
    edges = lambda y: (wholechain.crossings(t, y, VDD / 2, True), wholechain.crossings(t, y, VDD / 2, False))
    phase, cycles, rw, dw = wholechain.centre_phase(edges(r), edges(d), 2 * T, 10 * T)
    assert phase == pytest.approx(100e-12, abs=0.01e-12)
    assert len(cycles) == 8 and np.ptp(cycles) < 0.01e-12
    assert np.mean(rw) == pytest.approx(1.90e-9, abs=0.01e-12)
    assert np.mean(dw) == pytest.approx(2.00e-9, abs=0.01e-12)
    # DIV early: the sign turns
    early, *_ = wholechain.centre_phase(edges(r), edges(pulse_wave(t, 0.40e-9, 1.90e-9)), 2 * T, 10 * T)
    assert early == pytest.approx(-100e-12, abs=0.01e-12)
    # the edges swapped (rises taken for falls) put the centres half a cycle off: refused
    re_, rf = edges(r)
    with pytest.raises(common.SimError):
        wholechain.centre_phase((rf, re_), edges(d), 2 * T, 10 * T)


def test_centres_refuse_a_missing_or_doubled_edge():
    rises = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-9
    falls = np.array([2.0, 6.0, 10.0, 14.0]) * 1e-9
    assert wholechain.centres(rises, falls, 0, 16e-9) * 1e9 == pytest.approx([1, 5, 9, 13])
    with pytest.raises(common.SimError):
        wholechain.centres(rises, np.delete(falls, 1), 0, 16e-9)             # a fall missing
    with pytest.raises(common.SimError):
        wholechain.centres(rises, np.append(falls, 6.5e-9), 0, 16e-9)        # two falls in one pulse
    with pytest.raises(common.SimError):
        wholechain.centres(rises, falls, 20e-9, 30e-9)                       # nothing in the window
    with pytest.raises(common.SimError):
        wholechain.centre_phase((rises, falls), (rises[:1], falls[:1]), 0, 16e-9)   # DIV pulses missing


def test_fourier_peak_of_a_known_sine_on_uneven_points():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate([[0, 20 * T], rng.uniform(0, 20 * T, 30000)]))
    y = 0.35 + 2.5e-3 * np.sin(2 * math.pi * 250e6 * t + 0.7) + 1e-3 * np.cos(2 * math.pi * 500e6 * t)
    assert wholechain.fourier_peak(t, y, 250e6, 3 * T, 15 * T) == pytest.approx(2.5e-3, rel=2e-3)
    assert wholechain.fourier_peak(t, y, 500e6, 3 * T, 15 * T) == pytest.approx(1e-3, rel=2e-3)
    with pytest.raises(common.SimError):
        wholechain.fourier_peak(t, y, 250e6, 3 * T, 15.5 * T)               # not whole cycles
    with pytest.raises(common.SimError):
        wholechain.fourier_peak(t, y, 250e6, 3 * T, 25 * T)                 # beyond the record
    with pytest.raises(common.SimError):
        wholechain.fourier_peak(t, np.where(t > 5 * T, np.nan, y), 250e6, 3 * T, 15 * T)


def test_spur_from_ripple():
    # 1 mV peak at 250 MHz on 1 GHz/V: beta = 4e-3 rad, sideband beta/2 = 2e-3: -53.98 dBc
    assert wholechain.spur_dbc(1e-3) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)
    assert wholechain.spur_dbc(2e-3) - wholechain.spur_dbc(1e-3) == pytest.approx(6.0206, abs=1e-3)
    assert wholechain.spur_dbc(1e-3, 500e6) == pytest.approx(20 * math.log10(1e-3), abs=1e-9)
    for bad in (0.0, -1e-3, float("nan")):
        with pytest.raises(common.SimError):
            wholechain.spur_dbc(bad)


def test_settled_gives_the_swing_and_refuses_an_unsettled_servo():
    vd = 1e-3 * np.array([10.00, 10.05, 10.00, 10.05, 10.10, 10.05])        # ns: 0.10 ps of swing
    assert wholechain.settled([1, 0, 1, 0, 0, 1], vd) == pytest.approx(0.10)
    with pytest.raises(common.SimError, match="all"):
        wholechain.settled([1] * 6, vd)                                       # one sign only
    with pytest.raises(common.SimError, match="swings"):
        wholechain.settled([1, 0, 1, 0, 1, 0], vd + np.linspace(0, 1e-3, 6))  # still walking: 1.1 ps
    for bad in (([1], vd), ([1, 0, 2], vd), ([1, 0], [np.nan, 0.0])):
        with pytest.raises(common.SimError):
            wholechain.settled(*bad)


def test_decisions_read_up_and_refuse_a_level_between_the_rails():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    up = np.array([0.0, 0.7, 0.7, 0.0])
    assert list(wholechain.decisions(t, up, [0.0, 1.5, 3.0], VDD)) == [0, 1, 0]
    with pytest.raises(common.SimError):
        wholechain.decisions(t, up, [0.5], VDD)


def test_gear_rate_steps_by_the_gears_then_fine():
    expr = wholechain.gear_rate(10e-9, gears=((2, 8.0), (1, 1.0)), fine_ps=0.05)
    unit = 1e-3 / T * 1e-6                        # RATE units of 1 ps a cycle (node in ns)
    assert expr.startswith("(time < 1.000000e-08 ? 0 :")
    assert f"(time < {10e-9 + 2 * T:.6e} ? {8 * unit:.6e}" in expr
    assert f"(time < {10e-9 + 3 * T:.6e} ? {1 * unit:.6e} : {0.05 * unit:.6e})" in expr
    with pytest.raises(common.SimError):
        wholechain.gear_rate(0, gears=((0, 1.0),))


def test_the_chain_deck_wires_pll_analog_with_the_seeds_copies(tmp_path):
    cells = ""
    for name, ports in (("ref_ppf", "ref ppi ppq ppl"), ("ref_buf", "in out outb"),
                        ("bias_cgm", "en vbn vbp vbias vmid"),
                        ("qspd", "refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn"),
                        ("ota", "inp inn en gsel vbias out"), ("loop_filter", "in park vref_lf vctrl"),
                        ("cmp_sa", "inp inn ck az up"), ("div2_iq", "ck divi divib divq divqb")):
        cells += f".subckt {name} vdd vss {ports}\nN1 vss vdd vss vss nmos_lvt nfin=2\n.ends {name}\n"
    env = SimpleNamespace(netlist_text=cells, vdd=VDD, dir=tmp_path, ndiv=28, header=tmp_path / "h",
                          netlist=tmp_path / "c")
    deck = wholechain.chain_deck(env, 7, 0.5e-9, "0", 12e-9, 40e-9, 30e-9, 2e-12, "seed7")
    assert "xbi vdd 0 ppi refck rib ref_buf_s7i1" in deck
    assert "xbq vdd 0 ppq rq rqb ref_buf_s7i2" in deck
    assert "xbl vdd 0 ppl refck_late rlb ref_buf\n" in deck
    assert "xcmp vdd 0 pdp pdn refck_late rib up cmp_sa_s7" in deck
    assert "xlf vdd 0 ota_out park vref_lf vctrl loop_filter\n" in deck
    assert "xota vdd 0 pdp pdn ota_en n32 vbias ota_out ota_s7" in deck
    assert "Vn32 n32 0 0\n" in deck                       # N = 28: gsel low
    assert ".subckt ref_buf_s7i1 " in deck and ".subckt ref_buf_s7i2 " in deck and ".subckt div2_iq_s7 " in deck
    assert "v(xcmp.q)=0" in deck and "tran 2e-12 4.000000e-08 3.000000e-08 2e-12" in deck
    assert "Szero" not in deck
    held = wholechain.chain_deck(env, 7, 0.5e-9, "0", 12e-9, 40e-9, 30e-9, 2e-12, "seed7", 13.5e-9)
    assert "Szero xcmp.vf xcmp.vfm rel 0 qlk_zero" in held and "1.350000e-08 0.7 1.352000e-08 0)" in held
    nominal = wholechain.chain_deck(env, 0, 0.5e-9, "0", 12e-9, 40e-9, 30e-9, 2e-12, "seed0")
    assert "_s7" not in nominal and ".subckt ref_buf" not in nominal and "xbi vdd 0 ppi refck rib ref_buf\n" in nominal


def chain_record(phase=3e-12, ripple=1.2e-3, ups=(1, 0) * 8, walk=0.0):
    """A chain's saved vectors: REF_I 1.96 ns wide, DIV_I 2.0 ns wide with its centre `phase` late,
    VCTRL with `ripple` peak at f_ref, up alternating as given, the integrator walking by `walk` ns."""
    t = np.linspace(0, 30 * T, 60001)
    first = 2.5e-9
    up = np.zeros_like(t)
    for k in range(30):
        up[(t >= first + (k - 0.5) * T) & (t < first + (k + 0.5) * T)] = ups[k % len(ups)] * VDD
    w = {"time": t, "refck": pulse_wave(t, 1.0e-9, 1.96e-9), "rq": pulse_wave(t, 2.0e-9, 1.98e-9),
         "divi": pulse_wave(t, 1.0e-9 - 20e-12 + phase, 2.0e-9), "refck_late": pulse_wave(t, 1.5e-9, 2e-9),
         "vctrl": 0.36 + ripple * np.sin(2 * math.pi * 250e6 * t), "up": up,
         "vd": 3e-3 + 0.05e-3 * np.sin(math.pi * t / T) + walk * t / (30 * T),
         "sph": np.zeros_like(t), "pdp": 0.36 + 0.01 * np.sin(2 * math.pi * 250e6 * t), "pdn": np.full_like(t, 0.36),
         "vmid": np.full_like(t, 0.355), "xpd.vtn": np.full_like(t, 0.27)}
    return w, {"first": first, "t0": first + 14 * T, "t1": first + (14 + wholechain.AVERAGE) * T}


def test_measure_reads_a_chain_record():
    w, p = chain_record()
    got = wholechain.measure(w, p, VDD)
    assert got["phase_ps"] == pytest.approx(3.0, abs=0.01)
    assert got["vctrl_fref_mv"] == pytest.approx(1.2, rel=1e-3)
    assert got["spur_fref_dbc"] == pytest.approx(20 * math.log10(1e9 * 1.2e-3 / 500e6), abs=0.01)
    assert got["detector_fref_mv"] == pytest.approx(10.0, rel=1e-3)
    assert got["detector_cm_fref_mv"] == pytest.approx(5.0, rel=1e-3)
    assert got["ref_width_ps"] == pytest.approx(1960, abs=0.1) and got["refq_width_ps"] == pytest.approx(1980, abs=0.1)
    assert got["cm_mv"] == pytest.approx(5.0, abs=1e-6)
    assert got["ups"] == wholechain.AVERAGE // 2 and got["decisions"] == wholechain.AVERAGE
    w, p = chain_record(phase=-4e-12)
    assert wholechain.measure(w, p, VDD)["phase_ps"] == pytest.approx(-4.0, abs=0.01)


@pytest.mark.parametrize("kw", [{"ups": (1,) * 16}, {"ups": (0,) * 16}, {"walk": 3e-3}])
def test_measure_refuses_a_servo_that_has_not_settled(kw):
    w, p = chain_record(**kw)
    with pytest.raises(common.SimError):
        wholechain.measure(w, p, VDD)


def test_measure_refuses_a_missing_or_garbled_record(tmp_path):
    w, p = chain_record()
    flat = dict(w, divi=np.zeros_like(w["time"]))
    with pytest.raises(common.SimError):
        wholechain.measure(flat, p, VDD)
    with pytest.raises(common.SimError):
        wholechain.measure(dict(w, vctrl=np.where(w["time"] > p["t0"], np.nan, w["vctrl"])), p, VDD)
    (tmp_path / "short.dat").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(common.SimError):
        wholechain.read(tmp_path / "short.dat")
    with pytest.raises(common.SimError):
        wholechain.read(tmp_path / "none.dat")
