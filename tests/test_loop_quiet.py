import math

import numpy as np
import pytest

from qlk import common, loop, measure
from test_loop_bench import VDD, T, record, settled
from test_loop_measure import second_order

RELEASE = 10.3e-9


def pulses(t, rises, falls):
    """Logic line high from each rise to its fall, 5 ps edges."""
    v = np.zeros_like(t)
    for a, b in zip(rises, falls):
        v += np.clip((t - a) / 5e-12 + 0.5, 0, 1) - np.clip((t - b) / 5e-12 + 0.5, 0, 1)
    return VDD * np.clip(v, 0, 1)


def edges(rec):
    t = rec["time"]
    ref = np.arange(1e-9, t[-1], T)
    after = ref[ref > RELEASE]
    return t, ref, after


# pulse centres

def test_centres_of_known_pulses():
    r = np.array([1e-9, 5e-9, 9e-9])
    f = r + np.array([2.0e-9, 1.9e-9, 2.1e-9])
    assert np.allclose(measure.centres(r, f, T, 12e-9), r + (f - r) / 2, atol=1e-18)
    # a rise late and a fall early by the same time: the centre holds
    assert np.allclose(measure.centres(r + 20e-12, f - 20e-12, T, 12e-9), measure.centres(r, f, T, 12e-9))


def test_centres_missing_fall_narrow_pulse_and_record_end():
    r = np.array([1e-9, 5e-9, 9e-9])
    f = r + 2e-9
    with pytest.raises(ValueError):
        measure.centres(r, np.delete(f, 1), T, 12e-9)       # the middle pulse has no fall
    with pytest.raises(ValueError):
        measure.centres(r, f - 1.5e-9, T, 12e-9)            # 0.5 ns wide: not a 50 % pulse
    with pytest.raises(ValueError):
        measure.centres(r, np.r_[f[0], np.nan, f[2]], T, 12e-9)
    c = measure.centres(r, f[:2], T, 10.5e-9)              # the record ends before the last fall
    assert np.isfinite(c[:2]).all() and np.isnan(c[2])
    with pytest.raises(ValueError):
        measure.centres(r, f[:2], T, 12e-9)                 # ... but it does not


# the loop's phase error at the pulses' centres

def test_phase_error_at_the_centres_not_the_rises():
    e, f, lv = settled()
    base = loop.analyse(record(e, f, lv), VDD, 32)
    rec = record(e, f, lv)
    t, ref, after = edges(rec)
    # REF_I's rise 20 ps late and its fall 20 ps early: the balance does not move
    rec["v(refck)"] = pulses(t, ref + 20e-12, ref + T / 2 - 20e-12)
    r = loop.analyse(rec, VDD, 32)
    assert r["phase_error_ps"] == pytest.approx(base["phase_error_ps"], abs=0.05)
    assert r["phase_error_rise_ps"] == pytest.approx(base["phase_error_ps"] - 20, abs=0.05)
    assert r["step_ps"] == pytest.approx(base["step_ps"], abs=0.05)


def test_both_edges_of_the_divider_count_half_each_with_their_sign():
    e, f, lv = settled()
    e = np.asarray(e)
    rec = record(e, f, lv)
    t, ref, after = edges(rec)
    div = after + e[:len(after)]
    # DIV_I's rise alone 20 ps late: its centre, 10 ps (a factor of 2 from the rise's 20)
    rec["v(divi)"] = pulses(t, div + 20e-12, div + T / 2)
    r = loop.analyse(rec, VDD, 32)
    assert r["phase_error_ps"] == pytest.approx(np.mean(e[-32:]) * 1e12 + 10, abs=0.05)
    assert r["phase_error_rise_ps"] == pytest.approx(np.mean(e[-32:]) * 1e12 + 20, abs=0.05)
    # its fall alone 20 ps early: the centre moves the other way
    rec["v(divi)"] = pulses(t, div, div + T / 2 - 20e-12)
    r = loop.analyse(rec, VDD, 32)
    assert r["phase_error_ps"] == pytest.approx(np.mean(e[-32:]) * 1e12 - 10, abs=0.05)
    # REF_I's edges swapped for DIV_I's: the sign turns
    rec = record(e, f, lv)
    rec["v(refck)"], rec["v(divi)"] = pulses(t, div, div + T / 2), pulses(t, after, after + T / 2)
    rec["v(refck)"] = np.maximum(rec["v(refck)"], pulses(t, ref[ref < RELEASE], ref[ref < RELEASE] + T / 2))
    r = loop.analyse(rec, VDD, 32)
    assert r["phase_error_ps"] == pytest.approx(-np.mean(e[-32:]) * 1e12, abs=0.1)


def test_a_record_missing_a_fall_raises():
    e, f, lv = settled()
    rec = record(e, f, lv)
    t, ref, after = edges(rec)
    div = after + np.asarray(e)[:len(after)]
    falls = div + T / 2
    falls[20] = div[21] - 1e-12                      # DIV_I stays high through a cycle
    rec["v(divi)"] = pulses(t, div, falls)
    with pytest.raises(ValueError):
        loop.analyse(rec, VDD, 32)
    rec = record(e, f, lv)
    ends = ref + T / 2
    ends[15] = ref[16] - 1e-12                       # so does REF_I
    rec["v(refck)"] = pulses(t, ref, ends)
    with pytest.raises(ValueError):
        loop.analyse(rec, VDD, 32)


def test_check_run_counts_between_rising_edges_and_corrects_at_the_centres():
    from test_loop_runs import check_record
    rec = check_record(60e-12)
    base = loop.check_run(rec, VDD, 32, 5.0, 0.0, kvco=1.1e9)
    t, ref, after = edges(rec)
    rec["v(refck)"] = pulses(t, ref + 20e-12, ref + T / 2 - 20e-12)
    r = loop.check_run(rec, VDD, 32, 5.0, 0.0, kvco=1.1e9)
    assert r["count_ok"] and list(r["counts"]) == [32] * 10
    assert np.allclose(r["cycles"]["error"], base["cycles"]["error"], atol=0.05e-12)
    assert np.allclose(r["cycles"]["rise_error"], base["cycles"]["rise_error"] - 20e-12, atol=0.05e-12)
    assert r["correction"]["offset_ps"] == pytest.approx(base["correction"]["offset_ps"], abs=0.05)


# the quiet step

def quiet_phase(n=48, zeta=0.5, wn=2 * math.pi / 40, final=4e-12, step=200e-12):
    return final + step * (1 - second_order(np.arange(n), wn, zeta))


def test_quiet_response_in_seconds_and_percent():
    zeta = 0.5
    p = quiet_phase(n=200, zeta=zeta)
    r = measure.quiet_response(p, np.full(len(p), 150), n_avg=1, final=16)
    os_pct = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert r["overshoot_pct"] == pytest.approx(os_pct, abs=0.05)
    assert r["overshoot_s"] == pytest.approx(os_pct / 100 * 200e-12, rel=2e-3)
    assert r["spread_s"] < 0.01e-12


def test_quiet_response_spread_of_the_averaged_phase():
    p = np.full(48, 4e-12)
    p[0] = 204e-12
    p[16:] += 0.9e-12 * (np.arange(32) % 3 == 0)     # 0.9 ps every third cycle: two or three in 8
    r = measure.quiet_response(p, np.full(48, 150), n_avg=8, final=16)
    assert r["spread_s"] == pytest.approx(0.9e-12 / 8, abs=1e-16)
    p[-16:] = 4e-12 + 0.8e-12 * (np.arange(16) >= 8)  # a 0.8 ps step: the average moves it all
    r = measure.quiet_response(p, np.full(48, 150), n_avg=8, final=16)
    assert r["spread_s"] == pytest.approx(0.8e-12, abs=1e-16)


def test_quiet_response_refuses_a_toggled_fine_code_and_a_short_record():
    p = quiet_phase()
    f = np.full(len(p), 150)
    f[1] = 149
    with pytest.raises(ValueError, match="not quiet"):
        measure.quiet_response(p, f, n_avg=8, final=16)
    with pytest.raises(ValueError):
        measure.quiet_response(p[:20], np.full(20, 150), n_avg=8, final=16)
    with pytest.raises(ValueError):
        measure.quiet_response(p, np.full(len(p) - 1, 150), n_avg=8, final=16)
    with pytest.raises(ValueError):
        measure.quiet_response(np.r_[p[:5], np.nan, p[6:]], np.full(len(p), 150), n_avg=8, final=16)


RELEASE = 10.3e-9


def quiet_record(fine_at=None):
    e = quiet_phase()
    fine = np.full(len(e), 150)
    if fine_at is not None:
        fine[fine_at] = 149
    rec = record(e, fine, np.full(len(e), 8), cycles=len(e), release=RELEASE)
    # dividers stopped before the release: outp - outn -0.25 V, and +0.2 V while REF_I is high
    before = rec["time"] < RELEASE
    rec["v(xpll.pdp)"] = 0.35 + np.where(before, -0.25 + 0.2 * rec["v(refck)"] / VDD, 0.0)
    rec["v(xpll.pdn)"] = np.full_like(rec["time"], 0.35)
    return e, rec


def test_analyse_quiet_reads_phase_and_fine_codes():
    e, rec = quiet_record()
    q = loop.analyse_quiet(rec, VDD, 150)
    assert q["first"] == 0 and q["n"] == 48
    assert q["step_ps"] == pytest.approx(e[0] * 1e12, abs=0.05)
    assert np.allclose(q["phase"], e, atol=0.05e-12)
    assert list(q["fine"]) == [150] * 48 and q["preset"] == 150


def test_stopped_output_is_what_the_comparator_reads_before_the_release():
    _, rec = quiet_record()
    # a slow pole reads the cycle's mean; a fast one the output at REF_CK_LATE, T/8 into REF_I high
    assert loop.stopped_output(rec, RELEASE, 1e-6) == pytest.approx(-0.15, abs=1e-3)
    assert loop.stopped_output(rec, RELEASE, 1e-13) == pytest.approx(-0.05, abs=2e-3)
    # a square wave through one pole: its value as REF_I rises, then T/8 on toward the high level
    tau, high, low = 1e-9, -0.05, -0.25
    a = math.exp(-T / 2 / tau)
    at_rise = low + (high - low) * a / (1 + a)
    mid = loop.stopped_output(rec, RELEASE, tau)
    assert mid == pytest.approx(high + (at_rise - high) * math.exp(-T / 8 / tau), abs=2e-3)
    q = loop.analyse_quiet(rec, VDD, 150)
    assert loop.stopped_output(q["stopped"], q["release"], 1e-9) == pytest.approx(mid, abs=1e-9)
    flat = dict(rec, **{"v(xpll.pdp)": np.full_like(rec["time"], 0.2)})
    assert loop.stopped_output(flat, RELEASE, 1e-9) == pytest.approx(0.2 - 0.35, abs=1e-6)
    for k in ("v(xpll.pdp)", "v(xpll.pdn)", "v(refck)"):
        short = {n: v for n, v in rec.items() if n != k}
        with pytest.raises(ValueError, match="no v"):
            loop.stopped_output(short, RELEASE, 1e-9)
    with pytest.raises(ValueError):
        loop.stopped_output(rec, rec["time"][0] + 0.5 * T, 1e-9)


def model_result(phase, fine):
    return {"phase": np.asarray(phase), "fine": np.asarray(fine, dtype=float), "level": np.full(len(phase), 8)}


def run_compare(monkeypatch, capsys, q, model_phase, model_fine, seen=None):
    def step(*a, **k):
        if seen is not None:
            seen.update(k)
        return model_result(model_phase, model_fine)
    monkeypatch.setattr(loop, "model_step", step)
    env = type("E", (), {"corner": "tt", "ndiv": 32})()
    loop.compare_quiet(env, 32, {"params": {"blocks": {"cmp_tau_s": 1e-9}}}, 5, 150, q)
    out = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in (common.MEAS.match(l) for l in out.splitlines()) if m}


def test_quiet_comparison_prints_both_sides_and_the_rows(monkeypatch, capsys):
    e, rec = quiet_record()
    q = loop.analyse_quiet(rec, VDD, 150)
    tr = measure.quiet_response(q["phase"], q["fine"], n_avg=8, final=16)
    mp = quiet_phase(zeta=0.4)
    mr = measure.quiet_response(mp, np.full(48, 150), n_avg=8, final=16)
    assert mr["overshoot_pct"] > tr["overshoot_pct"] > 1
    seen = {}
    fig = run_compare(monkeypatch, capsys, q, mp, np.full(48, 150), seen)
    assert seen["stopped"] == pytest.approx(loop.stopped_output(rec, RELEASE, 1e-9), abs=1e-9)
    assert fig["quiet_overshoot_run_ps"] == pytest.approx(tr["overshoot_s"] * 1e12, abs=2e-3)
    assert fig["quiet_overshoot_model_ps"] == pytest.approx(mr["overshoot_s"] * 1e12, abs=2e-3)
    assert fig["quiet_settle_run_cycles"] == tr["settle_cycles"]
    assert fig["quiet_settle_model_cycles"] == mr["settle_cycles"]
    assert fig["model_overshoot_error_pct"] == pytest.approx(
        100 * abs(mr["overshoot_pct"] - tr["overshoot_pct"]) / tr["overshoot_pct"], abs=0.01)
    # the row is the model against the run, not the run against the model
    assert fig["model_overshoot_error_pct"] != pytest.approx(
        100 * abs(mr["overshoot_pct"] - tr["overshoot_pct"]) / mr["overshoot_pct"], abs=0.01)
    assert "quiet_spread_run_ps" in fig and "quiet_spread_model_ps" in fig


@pytest.mark.parametrize("side", ["run", "model", "before"])
def test_quiet_comparison_refuses_a_fine_code_that_moved(monkeypatch, capsys, side):
    e, rec = quiet_record(fine_at=1 if side == "run" else None)
    q = loop.analyse_quiet(rec, VDD, 150)
    if side == "before":
        q["fine_before"] = np.array([149])
    mf = np.full(48, 150)
    if side == "model":
        mf[30] = 151
    with pytest.raises(ValueError):
        run_compare(monkeypatch, capsys, q, quiet_phase(zeta=0.4), mf)
    assert "model_overshoot_error_pct" not in capsys.readouterr().out


def test_ledger_cpu_of_the_last_named_run(tmp_path):
    common.ledger_line(tmp_path, "ngspice", "loop", 100.0, 2.5, 120.0)
    common.ledger_line(tmp_path, "ngspice", "loop_bias", 1.0, 0.0, 1.0)
    common.ledger_line(tmp_path, "ngspice", "loop", 10.0, 0.5, 12.0)
    assert loop.ledger_cpu(tmp_path, "loop") == pytest.approx(10.5)
    assert math.isnan(loop.ledger_cpu(tmp_path / "none", "loop"))


# the logic's fine code through the quiet run

def run_quiet_tb(tmp_path, signs, cycles):
    import subprocess
    from pathlib import Path
    from qlk import cosim, rtl
    tb = Path(__file__).parent / "cases" / "cosim_quiet_tb.sv"
    vvp = tmp_path / f"quiet{signs}_{cycles}.vvp"
    src = [str(cosim.RTL_DIR / f) for f in rtl.RTL] + [str(cosim.WRAPPER), str(tb)]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "cosim_quiet_tb",
                    f"-Pcosim_quiet_tb.SIGNS={signs}", f"-Pcosim_quiet_tb.CYCLES={cycles}",
                    f"-Pcosim_quiet_tb.RELEASE_PS={loop.release_ps(32, start=loop.START_PHASE_PS)}"] + src,
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True).stdout
    assert "held" in out or "moved at" in out, out
    return None if "held" in out else int(out.split("moved at ")[1].split(":")[0])


def test_quiet_runs_fine_code_holds_after_a_first_decision_up(tmp_path):
    # the run's record holds QUIET_CYCLES + 1 cycles after the release: every sign in the slots
    # of the second to fourth decisions leaves the code where the override put it
    for signs in range(0, 16, 2):
        assert run_quiet_tb(tmp_path, signs, loop.QUIET_CYCLES) is None, signs
    # a first decision down drops it at once; up, down, down, down runs the accumulator out at
    # cycle 48 (the tt, N = 32 record of a 48-cycle run)
    assert run_quiet_tb(tmp_path, 1, loop.QUIET_CYCLES) == 0
    assert run_quiet_tb(tmp_path, 14, 48) == 48


def test_model_step_puts_the_stopped_output_among_the_blocks(monkeypatch):
    from qlk import model
    seen = {}

    def step(env, ndiv, coarse, fine, **k):
        seen.update(k["params"])
        n = 30
        return {"running": np.r_[np.zeros(5), np.ones(n)], "phase_ps": np.zeros(n + 5), "fine": np.full(n + 5, 150),
                "level": np.full(n + 5, 8)}
    monkeypatch.setattr(model, "step_response", step)
    side = {"params": {"blocks": {"cmp_tau_s": 1e-9, "qspd_vpd_stopped": 0.0}, "info": {}}, "exe": None}
    loop.model_step(None, 32, side, 5, 150, 200.0, 20, stopped=-0.0104)
    assert seen["blocks"]["qspd_vpd_stopped"] == pytest.approx(-0.0104)
    assert side["params"]["blocks"]["qspd_vpd_stopped"] == 0.0          # the side's own left as it was
    loop.model_step(None, 32, side, 5, 150, 200.0, 20)
    assert seen["blocks"]["qspd_vpd_stopped"] == 0.0
