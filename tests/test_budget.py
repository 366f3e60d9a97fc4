import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import budget  # noqa: E402
from qlk import common, noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = budget.GRID


def test_white_phase_noise_integrates_to_its_band():
    s0 = 1e-13
    f_out = 8e9
    expected = math.sqrt(s0 * (budget.F_HIGH - budget.F_LOW)) / (2 * math.pi * f_out)
    assert budget.jitter_s(F, np.full_like(F, s0), f_out) == pytest.approx(expected, rel=1e-6)


def test_one_over_f_squared_integrates_to_its_closed_form():
    a = 1e3
    got = budget.integrate(F, a / F ** 2)
    assert got == pytest.approx(a * (1 / budget.F_LOW - 1 / budget.F_HIGH), rel=2e-3)


def test_sigma_delta_floor_at_a_known_lsb():
    # 8 MHz LSB at 250 MHz: 2 pi 0.032 / sqrt(12) rad a sample, 1.47 ps at 8 GHz
    sigma = budget.sigma_delta_phase(8e6, 250e6)
    assert sigma == pytest.approx(2 * math.pi * 0.032 / math.sqrt(12), rel=1e-9)
    assert sigma / (2 * math.pi * 8e9) * 1e12 == pytest.approx(1.1547, rel=1e-3)
    # the held, integrated samples: a line between independent samples has 2/3 of their variance
    f = np.linspace(1.0, 40 * 250e6, 400001)
    var = budget.integrate(f, budget.sigma_delta_density(f, 8e6, 250e6))
    assert var == pytest.approx(2 / 3 * sigma ** 2, rel=2e-3)


def test_sampled_edges_carry_their_variance():
    sigma_t = 0.5e-12
    f = np.linspace(1.0, 600e6, 600001)
    var = budget.integrate(f, budget.sampled_density(f, sigma_t, 250e6, edges=2))
    assert var == pytest.approx((2 * math.pi * 250e6 * sigma_t) ** 2, rel=1e-4)


LOOP = {"K": 1e8, "pole_hz": 1e15, "tau_s": 0.0, "ndiv": 32, "fref": 250e6}


def test_loop_transfers_at_a_known_gain():
    # L = K / s: |H|^2 = K^2 / (K^2 + w^2), |E|^2 = w^2 / (K^2 + w^2)
    fk = LOOP["K"] / (2 * math.pi)
    assert budget.reference_transfer(np.array([fk]), LOOP)[0] == pytest.approx(0.5, rel=1e-6)
    assert budget.oscillator_transfer(np.array([fk]), LOOP)[0] == pytest.approx(0.5, rel=1e-6)
    low = np.array([fk / 10])
    assert budget.oscillator_transfer(low, LOOP)[0] == pytest.approx(0.01 / 1.01, rel=1e-6)
    assert budget.reference_transfer(low, LOOP)[0] == pytest.approx(1 / 1.01, rel=1e-6)
    # twice the gain moves the corner: H at fk is then 0.8, not 0.5
    double = dict(LOOP, K=2e8)
    assert budget.reference_transfer(np.array([fk]), double)[0] == pytest.approx(0.8, rel=1e-6)


def test_loop_delay_and_pole_add_peaking():
    fk = LOOP["K"] / (2 * math.pi)
    slow = dict(LOOP, tau_s=5e-9, pole_hz=3 * fk)
    f = np.logspace(5, 9, 2001)
    assert budget.reference_transfer(f, slow).max() > 1.0
    assert budget.reference_transfer(f, LOOP).max() <= 1.0 + 1e-9


def parts(**over):
    p = {"ring_white": 3e5, "ring_flicker": [(150.0, 1.0)], "c_vbn": 9e10, "c_trim": 2e10,
         "vbn": (np.array([1e3, 1e10]), np.array([1e-8, 1e-8])),
         "trim": (np.array([1e3, 1e10]), np.array([3e-8, 3e-8])),
         "detector": (np.array([1e3, 1e10]), np.array([5e-8, 5e-8])),
         "reference_edge_s": 1e-12, "divider_edge_s": 0.3e-12}
    p.update(over)
    return p


def test_sources_add_in_power():
    loop = dict(LOOP, K=8.5e7, pole_hz=40e6, tau_s=1e-9, kpdg_v_per_rad=0.4, fine_lsb_hz=8e6)
    out = budget.combine(parts(), loop)
    assert out["total_ps"] ** 2 == pytest.approx(sum(out[f"{k}_ps"] ** 2 for k in budget.SOURCES), rel=1e-9)
    # with no delay or pole, oscillator-side sources shrink as the gain rises, reference-side ones grow
    plain = dict(loop, tau_s=0.0, pole_hz=1e15)
    out = budget.combine(parts(), plain)
    fast = budget.combine(parts(), dict(plain, K=2 * loop["K"]))
    assert fast["ring_ps"] < out["ring_ps"] and fast["sigma_delta_ps"] < out["sigma_delta_ps"]
    assert fast["reference_ps"] > out["reference_ps"]


def test_ring_line_scales_with_its_noise():
    loop = dict(LOOP, K=8.5e7, pole_hz=40e6, tau_s=1e-9, kpdg_v_per_rad=0.4, fine_lsb_hz=8e6)
    one = budget.combine(parts(ring_flicker=[]), loop)["ring_ps"]
    four = budget.combine(parts(ring_flicker=[], ring_white=1.2e6), loop)["ring_ps"]
    assert four == pytest.approx(2 * one, rel=1e-9)


def test_kick_response_sign_and_size():
    f0, steps = 8e9, 400
    period = 1 / f0
    t = np.arange(0, (noise.SETTLE + 20) * period, period / steps)
    kicks = [noise.SETTLE * period + 0.1e-12 + k * noise.GAP * period + k * period / 4 for k in range(4)]
    delay = np.zeros_like(t)
    for tk in kicks:
        delay[t > tk] += 50e-15          # every kick delays the copy by 50 fs
    ref = np.sin(2 * math.pi * f0 * t)
    late = np.sin(2 * math.pi * f0 * (t - delay))
    phase, s, per = noise.kick_response(t, ref, late, kicks, 1e-16, 0.0)
    assert per == pytest.approx(period, rel=1e-6)
    assert s == pytest.approx(np.full(4, -2 * math.pi * 50e-15 / period / 1e-16), rel=1e-3)
    assert sorted(np.round(phase * 4) % 4) == [0, 1, 2, 3]


def test_noise_table_reads_named_columns():
    tab = noise.read_table(CASES / "budget_noise_ok.dat", ["onoise_spectrum", "onoise_n.xq.ntp_1overf"])
    assert list(tab["frequency"]) == [1e3, 1e6, 1e9]
    assert tab["onoise_spectrum"][1] == pytest.approx(6.2e-8)


@pytest.mark.parametrize("name", ["budget_noise_garbled.dat", "budget_noise_short_row.dat", "no_such_file.dat"])
def test_bad_noise_table_raises(name):
    with pytest.raises(common.SimError):
        noise.read_table(CASES / name, ["onoise_spectrum"])


def test_noise_table_without_the_column_raises():
    with pytest.raises(common.SimError):
        noise.read_table(CASES / "budget_noise_ok.dat", ["onoise_n.xq.ntn_1overf"])


def test_noise_log_without_its_gains_raises():
    with pytest.raises(common.SimError):
        noise.reference_gains((CASES / "budget_reference_noise.log").read_text())


def test_cell_missing_from_netlist_raises():
    with pytest.raises(common.SimError):
        noise.ring_devices("* no cells\n.subckt other a b\nN1 a b 0 0 nmos_lvt nfin=2\n.ends other\n")


def test_missing_loop_key_raises():
    with pytest.raises(ValueError):
        budget.estimate(None, {"K": 1e8})


@pytest.mark.parametrize("node", ["vfix", "nt"])
@pytest.mark.parametrize("log,ok", [("vbn_op = 0.3391\ngate_op = 0.2950\n", True),
                                    ("vbn_op = 0.3391\ngate_op = 0.0200\n", False),
                                    ("vbn_op = 0.3391\ngate_op = 0.6900\n", False),
                                    ("vbn_op = 0.3391\n", False),
                                    ("vbn_op = 0.0100\ngate_op = 0.2950\n", False)])
def test_footer_gate_noise_needs_a_running_bias_and_converter(monkeypatch, log, ok, node):
    f, v = np.array([1e3, 1e10]), np.array([1e-7, 1e-9])

    def fake(env, lines, output, *a, **k):
        assert output == f"v(xr.{node})" and any(" ring_core" in x for x in lines)
        return {"frequency": f, "onoise_spectrum": v, "log": log}

    monkeypatch.setattr(noise, "run_noise", fake)
    if ok:
        assert noise.bias_noise(None, node)[1][0] == pytest.approx(1e-7)
    else:
        with pytest.raises(common.SimError):
            noise.bias_noise(None, node)


def test_kick_response_against_a_reference_on_other_time_points():
    f0, steps = 8e9, 400
    period = 1 / f0
    t = np.arange(0, (noise.SETTLE + 20) * period, period / steps)
    tk = t + 0.3 * period / steps             # the kicked copy's run: other time points
    kicks = [noise.SETTLE * period + 0.1e-12 + k * noise.GAP * period + k * period / 4 for k in range(4)]
    delay = np.zeros_like(tk)
    for x in kicks:
        delay[tk > x] += 50e-15
    ref = np.sin(2 * math.pi * f0 * t)
    late = np.sin(2 * math.pi * f0 * (tk - delay))
    _, s, _ = noise.kick_response(t, ref, late, kicks, 1e-16, 0.0, t_kicked=tk)
    assert s == pytest.approx(np.full(4, -2 * math.pi * 50e-15 / period / 1e-16), rel=1e-3)
    early = np.sin(2 * math.pi * f0 * (tk + delay))
    _, s, _ = noise.kick_response(t, ref, early, kicks, 1e-16, 0.0, t_kicked=tk)
    assert s == pytest.approx(np.full(4, 2 * math.pi * 50e-15 / period / 1e-16), rel=1e-3)


@pytest.mark.parametrize("groups", [[["out0", "out1", "out2", "xs0", "xs1", "xs2", "vsn"]],
                                    [[noise.REFERENCE, "out0"], [noise.REFERENCE, "out1", "out2", "xs0", "xs1", "xs2", "vsn"]],
                                    [[noise.REFERENCE, "out0", "out1", "out2", "xs0", "xs1", "xs2"]],
                                    [[noise.REFERENCE, "out0", "out0", "out1", "out2", "xs0", "xs1", "xs2", "vsn"]]])
def test_kick_groups_need_one_reference_and_each_node_once(monkeypatch, groups):
    monkeypatch.setattr(noise, "ISF_GROUPS", groups)
    monkeypatch.setattr(noise, "isf_run", lambda *a: pytest.fail("a run started"))
    with pytest.raises(common.SimError, match="groups"):
        noise._ring_noise_runs(None, 11, 163, 0.337, 8.0e9)
