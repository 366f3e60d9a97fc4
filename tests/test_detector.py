import math
from types import SimpleNamespace

import numpy as np
import pytest

from qlk import common, detector

VDD = 0.7
RAD = 2 * math.pi / detector.T
KPD, KPDG, BAL = 0.63, 0.40, 1.7e-12
SHIFT = {"refi": 0.31, "refib": -0.12, "refq": 0.05, "refqb": -0.44,
         "divi": -0.27, "divib": 0.08, "divq": 0.19, "divqb": -0.02}


def make_env(tmp_path):
    return SimpleNamespace(vdd=VDD, dir=tmp_path, header=tmp_path / "h", netlist=tmp_path / "c")


def sine_rows(t1, t2, cols, n=4001):
    """Rows [t, col0, col1] over [t1, t2]; each col is a list of (freq, peak amplitude, phase)."""
    t = np.linspace(t1, t2, n)
    out = [t]
    for terms in cols:
        out.append(0.01 + sum(a * np.cos(2 * np.pi * f * t + p) for f, a, p in terms))
    return np.column_stack(out).tolist()


class Detector:
    """A linear detector: the balance moves by SHIFT[sig] ps for each ps of lateness on sig."""

    def __init__(self, kpd=KPD, a2_full=20e-6, a2_one=2e-3, a4=0.3e-3, vcm=0.0, cm_drift=0.0):
        self.kpd, self.a2_full, self.a2_one, self.a4 = kpd, a2_full, a2_one, a4
        self.vcm, self.cm_drift = vcm, cm_drift

    def run_tran(self, env, name, d, settle, avg, skew=None, nmos_static=False, wave=False):
        shift = sum(SHIFT[s] * v for s, v in (skew or {}).items())
        out = {"vpd": self.kpd * RAD * (d - BAL - shift), "vcm": self.vcm, "vlf": KPDG * RAD * (d - BAL),
               "pq": 0.030e-3, "po": 0.105e-3, "cm_drift": self.cm_drift}
        if wave:
            t1 = detector.T0 + settle * detector.T
            t2 = t1 + avg * detector.T
            f = detector.F_REF
            a2 = self.a2_one if nmos_static else self.a2_full
            out["wave"] = sine_rows(t1, t2, [[(4 * f, self.a4, 0.3), (2 * f, 1e-4, 0.0)],
                                             [(2 * f, a2, 1.1), (f, 5e-3, 0.0)]])
        return out

    def run_dc_ac(self, env):
        return {"off1": 2.5e-3, "g1": 0.64, "off0": 2.4e-3, "g0": 0.56, "pole": 36.2e6, "z0": 2800.0,
                "full": 0.19, "en0": 1e-7, "park": 1e-4}


def run_main(model, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(detector, "run_tran", model.run_tran)
    monkeypatch.setattr(detector, "run_dc_ac", model.run_dc_ac)
    assert detector.main(make_env(tmp_path), None) == 0
    return common.parse_meas(capsys.readouterr().out)


def test_main_gain_balance_and_shifts(tmp_path, monkeypatch, capsys):
    out = run_main(Detector(), monkeypatch, capsys, tmp_path)
    assert out["kpd_v_per_rad"] == pytest.approx(KPD, rel=1e-9)
    assert out["kpdg_v_per_rad"] == pytest.approx(KPDG, rel=1e-9)
    assert out["balance_ps"] == pytest.approx(1.7, abs=1e-6)
    for sig, s in SHIFT.items():
        assert out[f"shift_{sig}_ps_per_ps"] == pytest.approx(s, abs=1e-6), sig


def test_main_ripple_offset_pole_and_power(tmp_path, monkeypatch, capsys):
    out = run_main(Detector(), monkeypatch, capsys, tmp_path)
    assert out["ripple_2f_db"] == pytest.approx(-40.0, abs=0.01)
    assert out["ripple_4f_mv"] == pytest.approx(0.3, rel=1e-3)
    assert out["g_ratio_n28"] == pytest.approx(0.875)
    assert out["lf_pole_mhz"] == pytest.approx(36.2)
    assert out["ota_offset_mv"] == pytest.approx(2.5)
    assert out["det_power_mw"] == pytest.approx(0.135)


def test_main_ripple_ratio_is_full_over_one_path(tmp_path, monkeypatch, capsys):
    out = run_main(Detector(a2_full=4e-3, a2_one=1e-3), monkeypatch, capsys, tmp_path)
    assert out["ripple_2f_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


@pytest.mark.parametrize("vcm", [1.5e-3, -2.5e-3])
def test_main_common_mode_offset_from_vmid(tmp_path, monkeypatch, capsys, vcm):
    out = run_main(Detector(vcm=vcm), monkeypatch, capsys, tmp_path)
    assert out["cm_offset_mv"] == pytest.approx(vcm * 1e3, abs=1e-9)


@pytest.mark.parametrize("drift", [4.9e-6, -4.9e-6])
def test_main_takes_a_common_mode_that_has_settled(tmp_path, monkeypatch, capsys, drift):
    # 4.9 uV a cycle over 100 cycles: 0.49 mV still to go, inside 0.5 mV
    assert "ripple_2f_db" in run_main(Detector(cm_drift=drift), monkeypatch, capsys, tmp_path)


@pytest.mark.parametrize("drift", [5.1e-6, -5.1e-6, 1e-3])
def test_main_refuses_a_common_mode_loop_still_moving(tmp_path, monkeypatch, capsys, drift):
    with pytest.raises(common.SimError, match="not settled"):
        run_main(Detector(cm_drift=drift), monkeypatch, capsys, tmp_path)
    assert capsys.readouterr().out == ""


def test_cm_unsettled_counts_cycles():
    assert detector.cm_unsettled(2e-6) == pytest.approx(2e-6 * detector.CM_TAU)
    assert detector.cm_unsettled(-2e-6) == detector.cm_unsettled(2e-6)
    assert detector.CM_TAU == 100


def test_main_refuses_a_detector_of_the_wrong_sense(tmp_path, monkeypatch, capsys):
    with pytest.raises(common.SimError, match="wrong sense"):
        run_main(Detector(kpd=-KPD), monkeypatch, capsys, tmp_path)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("k", [2, 4])
def test_harmonic_peak_amplitude(k):
    f = detector.F_REF
    t1, t2 = 0.0, 4 * detector.T
    rows = sine_rows(t1, t2, [[(2 * f, 1.5e-3, 0.7), (4 * f, 0.2e-3, -0.4), (f, 3e-3, 0.0)]])
    expect = {2: 1.5e-3, 4: 0.2e-3}[k]
    assert detector.harmonic(rows, 0, k * f, t1, t2) == pytest.approx(expect, rel=1e-4)


def test_harmonic_on_uneven_steps():
    f = 2 * detector.F_REF
    t = np.sort(np.concatenate([np.linspace(0, 4e-9, 3000), np.random.default_rng(1).uniform(0, 4e-9, 1000)]))
    rows = np.column_stack([t, 2e-3 * np.sin(2 * np.pi * f * t)]).tolist()
    assert detector.harmonic(rows, 0, f, 0.0, 4e-9) == pytest.approx(2e-3, rel=1e-4)


def test_fit_slope_and_intercept():
    assert detector.fit([-5, 0, 5], [-1.5 + 2, 2, 1.5 + 2]) == pytest.approx((0.3, 2.0))
    assert detector.fit([1, 2, 4], [-1, -2, -4]) == pytest.approx((-1.0, 0.0))


def test_fit_needs_two_distinct_points():
    with pytest.raises(ZeroDivisionError):
        detector.fit([1e-12, 1e-12], [0.1, 0.2])


def test_read_wave_interpolates_the_window_ends(tmp_path):
    p = tmp_path / "w.dat"
    lines = ["time v(vlf) v(vpd)"] + [f"{i*1e-11:.6e} {i*1e-3:.6e} {-i*1e-3:.6e}" for i in range(400)]
    p.write_text("\n".join(lines) + "\n")
    rows = detector.read_wave(p, 0.55e-9, 3.25e-9)
    assert rows[0] == pytest.approx([0.55e-9, 55e-3, -55e-3])
    assert rows[-1] == pytest.approx([3.25e-9, 325e-3, -325e-3])


def test_read_wave_raises_on_a_short_or_missing_file(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text("\n".join(f"{i*1e-11:.6e} 0 0" for i in range(50)) + "\n")
    with pytest.raises(common.SimError):
        detector.read_wave(p, 0.0, 0.4e-9)
    with pytest.raises(common.SimError):
        detector.read_wave(tmp_path / "none.dat", 0.0, 1e-9)
    with pytest.raises(common.SimError):
        detector.at([[0.0, 1.0], [1e-9, 2.0]], 2e-9)


def write_dc_ac(folder, off1=2.5e-3, g1=0.64, off0=2.4e-3, g0=0.56, pole=36e6, r=2800.0):
    x = np.arange(-0.02, 0.02 + 1e-9, 0.0005)
    np.savetxt(folder / "dc1.dat", np.column_stack([x, g1 * (x - off1)]))
    np.savetxt(folder / "dc0.dat", np.column_stack([x, g0 * (x - off0)]))
    f = 10 ** np.arange(6, 10 + 1e-9, 1 / 40)
    np.savetxt(folder / "ac.dat", np.column_stack([f, r / np.sqrt(1 + (f / pole) ** 2)]))


DC_LOG = "lf_full = 1.9e-01\nlf_en0 = 1.0e-07\nlf_park = 2.0e-04\nTotal analysis time\n"


def test_run_dc_ac_gain_offset_and_pole(tmp_path, monkeypatch):
    write_dc_ac(tmp_path)
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: DC_LOG)
    r = detector.run_dc_ac(make_env(tmp_path))
    assert r["g1"] == pytest.approx(0.64, rel=1e-6)
    assert r["g0"] == pytest.approx(0.56, rel=1e-6)
    assert r["off1"] == pytest.approx(2.5e-3, abs=1e-9)
    assert r["off0"] == pytest.approx(2.4e-3, abs=1e-9)
    assert r["pole"] == pytest.approx(36e6, rel=0.01)
    assert r["z0"] == pytest.approx(2800, rel=1e-3)
    assert (r["full"], r["en0"], r["park"]) == pytest.approx((0.19, 1e-7, 2e-4))


def test_run_dc_ac_negative_offset(tmp_path, monkeypatch):
    write_dc_ac(tmp_path, off1=-4.0e-3)
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: DC_LOG)
    assert detector.run_dc_ac(make_env(tmp_path))["off1"] == pytest.approx(-4.0e-3, abs=1e-9)


@pytest.mark.parametrize("fault", ["no_crossing", "no_pole", "missing", "failed_measure"])
def test_run_dc_ac_raises(tmp_path, monkeypatch, fault):
    write_dc_ac(tmp_path, off1=0.05 if fault == "no_crossing" else 2.5e-3,
                pole=1e11 if fault == "no_pole" else 36e6)
    if fault == "missing":
        (tmp_path / "ac.dat").unlink()
    log = DC_LOG.replace("1.0e-07", "failed") if fault == "failed_measure" else DC_LOG
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.SimError):
        detector.run_dc_ac(make_env(tmp_path))


def test_detector_bench_runs_on_bias_cgm(tmp_path):
    lines = detector.bench_core(make_env(tmp_path))
    assert "Xb vddb 0 vddb vbn vbp vbias vmid bias_cgm" in lines
    assert "Xq vddq 0 refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn qspd" in lines
    assert "Xl vddl 0 lfin park vref vctrl loop_filter" in lines
    # no ideal mirror or VMID source is left beside it
    assert not any(line.split()[0].lower() in ("ibn", "ibp", "ibb", "vmid") for line in lines)


RUN_LOG = "vpd = 1e-3\nvcm = 0\nvcm_first = 1.0e-3\nvcm_last = 1.3e-3\nvlf = 5e-4\niq = -2e-5\nio = -1.5e-4\n"


@pytest.mark.parametrize("vbn,fails", [(0.34, False), (0.01, True)])
def test_run_tran_refuses_a_bias_that_is_not_running(tmp_path, monkeypatch, vbn, fails):
    log = RUN_LOG + f"vbn = {vbn}\n"
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    if fails:
        with pytest.raises(common.SimError, match="not running"):
            detector.run_tran(make_env(tmp_path), "t", 0.0, settle=1, avg=1)
    else:
        assert detector.run_tran(make_env(tmp_path), "t", 0.0, settle=1, avg=1)["vpd"] == 1e-3


@pytest.mark.parametrize("first,last,avg,drift", [(1.0e-3, 1.3e-3, 4, 0.1e-3), (1.3e-3, 1.0e-3, 4, -0.1e-3),
                                                  (0.5e-3, 0.9e-3, 2, 0.4e-3)])
def test_run_tran_common_mode_drift_a_cycle(tmp_path, monkeypatch, first, last, avg, drift):
    log = RUN_LOG.replace("1.0e-3", str(first)).replace("1.3e-3", str(last)) + "vbn = 0.34\n"
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    r = detector.run_tran(make_env(tmp_path), "t", 0.0, settle=1, avg=avg)
    assert r["cm_drift"] == pytest.approx(drift, rel=1e-9)


@pytest.mark.parametrize("bad", ["vcm_last = 1.3e-3", "vcm_first = 1.0e-3"])
def test_run_tran_needs_both_common_mode_windows(tmp_path, monkeypatch, bad):
    log = RUN_LOG.replace(bad, bad.split(" =")[0] + " = failed") + "vbn = 0.34\n"
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.SimError, match="vcm_"):
        detector.run_tran(make_env(tmp_path), "t", 0.0, settle=1, avg=4)
