import math
import re

import numpy as np
import pytest

from qlk import common, loop

VDD = 0.7
T = loop.TREF
DT = 2e-12


def square(t, edges_up, width):
    """Logic line high from each rising edge for `width`, 5 ps edges."""
    v = np.zeros_like(t)
    for e in edges_up:
        v += np.clip((t - e) / 5e-12 + 0.5, 0, 1) - np.clip((t - e - width) / 5e-12 + 0.5, 0, 1)
    return VDD * np.clip(v, 0, 1)


def record(errors, fine, level, ndiv=32, beta=0.0, m=2, release=10.3e-9, cycles=50):
    """A loop record: REF_I rising at k T + 1 ns, DIV_I late by errors[k], clk_out phase
    modulated by beta at m f_ref, fine code and level per cycle, 1.4 mA from the supply."""
    ref_up = np.arange(1e-9, release + (cycles + 1) * T, T)
    after = ref_up[ref_up > release][:cycles]
    t = np.arange(0, after[-1] + 0.75 * T, DT)
    ref_up = ref_up[ref_up < t[-1]]
    rec = {"time": t, "v(refck)": square(t, ref_up, T / 2)}
    rec["v(ring_en)"] = VDD * np.clip((t - release) / 20e-12, 0, 1)
    rec["v(divi)"] = square(t, after + np.asarray(errors)[:len(after)], T / 2)
    f0 = ndiv / T
    ph = 2 * math.pi * f0 * t + beta * np.sin(2 * math.pi * m / T * t)
    rec["v(clk_out)"] = VDD / 2 * (1 + np.sin(ph))
    idx = np.clip(np.searchsorted(after, t, side="right") - 1, 0, None)
    started = t >= after[0]
    for k in range(8):
        rec[f"v(f{k})"] = VDD * (((np.asarray(fine)[idx] >> k) & 1) * started)
    for k in range(4):
        rec[f"v(level{k})"] = VDD * (((np.asarray(level)[idx] >> k) & 1) * started)
    rec["v(xpll.vctrl)"] = np.full_like(t, 0.36)
    rec["v(xpll.vref_lf)"] = np.full_like(t, 0.35)
    rec["i(vdd)"] = np.full_like(t, -2e-3)
    return rec


def settled(n=50, err=5e-12):
    k = np.arange(n)
    e = err + 200e-12 * np.exp(-k / 3.0) + 3e-12 * np.sin(k)
    return e, np.full(n, 176), np.r_[np.full(10, 4), np.full(n - 10, 6)]


def test_settled_loop_is_locked_with_its_figures():
    e, f, lv = settled()
    r = loop.analyse(record(e, f, lv, beta=0.02, m=2), VDD, 32)
    assert r["locked"] and r["first"] == 0
    assert r["step_ps"] == pytest.approx(e[0] * 1e12, abs=0.2)
    assert r["phase_error_ps"] == pytest.approx(np.mean(e[-32:]) * 1e12, abs=0.2)
    assert r["spurs"][2] == pytest.approx(20 * math.log10(0.01), abs=0.3)
    assert r["spurs"][1] < -70 and r["spurs"][4] < -70
    assert r["power_w"] == pytest.approx(VDD * 2e-3, rel=1e-6)
    assert r["fine_mean"] == 176
    assert list(r["cycles"]["level"][:12]) == [4] * 10 + [6] * 2


def test_early_divider_gives_a_negative_error():
    e, f, lv = settled(err=-8e-12)
    r = loop.analyse(record(-np.abs(e), f, lv), VDD, 32)
    assert r["step_ps"] < -190 and r["phase_error_ps"] < -7


def test_ringing_loop_is_not_locked():
    k = np.arange(50)
    e = 150e-12 * np.cos(2 * math.pi * k / 16)
    r = loop.analyse(record(e, np.full(50, 176), np.full(50, 5)), VDD, 32)
    assert not r["locked"] and "spurs" not in r


def test_level_change_in_the_window_is_not_locked():
    e, f, lv = settled()
    lv[40] = 7
    r = loop.analyse(record(e, f, lv), VDD, 32)
    assert not r["locked"]


def test_record_without_a_release_raises():
    e, f, lv = settled()
    rec = record(e, f, lv)
    rec["v(ring_en)"] = np.zeros_like(rec["time"])
    with pytest.raises(ValueError):
        loop.analyse(rec, VDD, 32)


def test_short_or_garbled_waveform_file_raises(tmp_path):
    with pytest.raises(common.SimError):
        loop.read_record(tmp_path / "missing.dat")
    p = tmp_path / "loop.dat"
    p.write_text("time v(refck) v(divi)\n" + "0 0 0\n1e-12 0.1\n" * 10)
    with pytest.raises(common.SimError):
        loop.read_record(p)
    e, f, lv = settled(n=30)
    with pytest.raises(ValueError):
        loop.analyse(record(e, f, lv, cycles=30), VDD, 32)


def test_release_shift_for_the_phase_step():
    # DIV_I starts START_PS after an unshifted release: the shift adds the rest of the step
    assert loop.release_ps(32) == 200 - loop.START_PS[32]
    assert loop.release_ps(28) == 200 - loop.START_PS[28]
    assert loop.release_ps(32, step=loop.START_PS[32] - 100) == 3900
    with pytest.raises(ValueError):
        loop.release_ps(30)


def test_divider_start_up_toggle_is_not_a_cycle():
    e, f, lv = settled()
    rec = record(e, f, lv)
    t = rec["time"]
    release = 10.3e-9
    rec["v(divi)"] = np.maximum(rec["v(divi)"], square(t, [release + 0.3e-9], 1e-9))
    r = loop.analyse(rec, VDD, 32)
    assert r["step_ps"] == pytest.approx(e[0] * 1e12, abs=0.2)


def test_presets_hold_the_bias_lines_vref_lf_ref_buf_and_the_ring(monkeypatch):
    from qlk import ring
    env = type("Env", (), {"vdd": VDD})()
    monkeypatch.setattr(loop, "bias_levels", lambda env: {"vbn": 0.339, "vbp": 0.334, "vbias": 0.338,
                                                          "vref_lf": 0.3502, "ref_g1": 0.3523, "ref_x1": 0.3524,
                                                          "cmp_vf": 0.3501, "cmp_vfm": 0.3502, "cmp_vcm": 0.3503,
                                                          "cmp_vh": 0.3498, "qspd_vtn": 0.2671})
    monkeypatch.setattr(ring, "presets", lambda env, path, vdd_at_start=None: [f"v({path}.ga)={-0.2 - vdd_at_start}"])
    monkeypatch.setattr(loop, "SWAP", set())
    ic = loop.presets(env, behav=False)
    # qspd's common-mode loop starts at its tail gate's level, not from 0 V
    assert "v(xpll.xpd.vtn)=0.267100" in ic
    assert "v(xpll.vbn)=0.339000" in ic and "v(xpll.vbp)=-0.366000" in ic and "v(xpll.vbias)=0.338000" in ic
    assert "v(xpll.vref_lf)=0.350200" in ic and "v(xpll.vctrl)=0.350200" in ic
    assert "v(xpll.xbl.g1)=0.352300" in ic and "v(xpll.xbq.x1)=0.352400" in ic
    assert "v(xpll.xcmp.vf)=0.350100" in ic and "v(xpll.xcmp.vfm)=0.350200" in ic
    assert "v(xpll.xcmp.vcm)=0.350300" in ic and "v(xpll.xcmp.vh)=0.349800" in ic
    # the deck ramps vdd from 0 V: the ring's gates decoupled to vdd are preset across their caps
    assert "v(xpll.xvco.xring.ga)=-0.2" in ic
    # stand-ins: the ideal bias needs nothing, a behavioural ring has no bias nodes
    assert loop.presets(env, behav=True) == []
    monkeypatch.setattr(loop, "SWAP", {"ring_core"})
    assert loop.presets(env, behav=True) == ["v(xpll.xvco.xring.ga)=-0.2"]
    # the stand-in comparator has the input RC but no common-mode node or half supply
    monkeypatch.setattr(loop, "SWAP", {"bias_cgm"})
    ic = loop.presets(env, behav=True)
    assert "v(xpll.xcmp.vf)=0.350100" in ic and not any("xcmp.vcm" in x or "xcmp.vh" in x for x in ic)
    assert not any("xpd.vtn" in x for x in ic)
    monkeypatch.setattr(loop, "SWAP", {"bias_cgm", "cmp_sa"})
    assert "v(xpll.xcmp.vcm)=0.350300" in loop.presets(env, behav=True)


@pytest.mark.parametrize("div_q, shift", [(0, 700), (1, 2700)])
def test_wrapper_moves_the_release_by_half_a_cycle_with_div_q_high(tmp_path, div_q, shift):
    import subprocess
    from qlk import cosim, rtl
    vvp = tmp_path / "tb.vvp"
    src = [str(cosim.RTL_DIR / f) for f in rtl.RTL] + [str(cosim.WRAPPER),
                                                     str(common.ROOT / "tests" / "cases" / "cosim_release_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "cosim_release_tb"] + src,
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+div_q={div_q}"], capture_output=True, text=True,
                         check=True).stdout
    m = re.search(r"release_ps = (\d+) park = (\d)", out)
    assert m, out
    assert abs(int(m.group(1)) - shift) <= 1 and m.group(2) == "0"
