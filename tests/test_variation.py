import re
import shutil
import subprocess

import numpy as np
import pytest

from qlk import common, variation

CELLS = (common.ROOT / "tests" / "cases" / "mismatch_cells.sp").read_text()


def test_sigma_scales_with_the_root_of_the_fins():
    assert variation.sigma(2) == pytest.approx(0.020)
    assert variation.sigma(8) == pytest.approx(0.010)
    assert variation.sigma(1, sigma_2fin=0.01) == pytest.approx(0.01 * 2 ** 0.5)


def test_delvtrand_is_fixed_by_the_seed_and_has_the_stated_sigma():
    a = variation.delvtrand(7, [8] * 20000)
    assert np.array_equal(a, variation.delvtrand(7, [8] * 20000))
    assert not np.array_equal(a, variation.delvtrand(8, [8] * 20000))
    assert np.std(a) == pytest.approx(0.010, rel=0.03)
    assert abs(np.mean(a)) < 0.0005


@pytest.mark.parametrize("fins", [[0], [2, -1], [float("nan")]])
def test_delvtrand_refuses_bad_fin_counts(fins):
    with pytest.raises(ValueError):
        variation.delvtrand(1, fins)


def test_devices_reads_nfin_times_m_over_continuations():
    assert variation.devices(CELLS, "pair") == [("N1", 8.0), ("N2", 8.0), ("NP1", 2.0)]
    assert variation.devices(CELLS, "TOP") == [("Nsw", 2.0)]


def test_vary_copies_renames_and_sets_each_drawn_value():
    text = variation.vary(CELLS, ["pair", "top"], 3, "_s3")
    assert ".subckt pair_s3 vdd vss a b o" in text and ".ends pair_s3" in text
    assert ".subckt top_s3" in text and ".subckt other" not in text
    assert re.search(r"^X1 vdd vss a b o pair_s3$", text, re.M)
    got = [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]
    want = variation.delvtrand(3, [8, 8, 2, 2])
    assert got == pytest.approx(want, rel=1e-5)
    assert "delvtrand=" in text.split("+ nfin=2 m=4")[1].splitlines()[0]
    assert re.search(r"NP1 .*delvtrand=\S+ ; two fins", text)


def test_vary_keeps_a_cells_draws_whatever_is_copied():
    both = variation.vary(CELLS, ["pair", "top"], 5, "_a")
    alone = variation.vary(CELLS, ["pair", "top"], 5, "_a", only=["top"])
    nsw = lambda t: re.search(r"^Nsw .*delvtrand=(\S+)", t, re.M).group(1)
    assert nsw(both) == nsw(alone)
    assert ".subckt pair_a" not in alone and re.search(r"^X1 .* pair$", alone, re.M)


@pytest.mark.parametrize("text, match", [
    (CELLS.replace("nfin=8", "nfin={k}"), "no plain nfin"),
    (CELLS.replace("nfin=8", ""), "no plain nfin"),
    (CELLS.replace(".ends other", ""), "no .ends"),
    (CELLS.replace("nfin=8", "nfin=8 delvtrand=0.01"), "already"),
    (CELLS.replace(".subckt other", ".subckt pair"), "twice"),
])
def test_vary_refuses_a_garbled_netlist(text, match):
    with pytest.raises(ValueError, match=match):
        variation.vary(text, ["pair", "top"], 1, "_x")


def test_vary_refuses_a_missing_cell():
    with pytest.raises(ValueError, match="not in the netlist"):
        variation.vary(CELLS, ["pair", "nosuch"], 1, "_x")


def test_positive_delvtrand_raises_the_current_of_both_types(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the sign check"
    deck = f"""* delvtrand sign
.include {common.MODELS['tt']}
vd d 0 0.7
vg g 0 0.3
N0 d g 0 0 nmos_lvt nfin=2
N1 d g 0 0 nmos_lvt nfin=2 delvtrand=0.02
NP0 0 g d d pmos_lvt nfin=2
NP1 0 g d d pmos_lvt nfin=2 delvtrand=0.02
.control
op
print @n0[ids] @n1[ids] @np0[ids] @np1[ids]
.endc
.end
"""
    common.write_spiceinit(tmp_path)
    (tmp_path / "s.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "s.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    ids = {k: abs(float(v)) for k, v in re.findall(r"@(\w+)\[ids\] = (\S+)", p.stdout)}
    assert len(ids) == 4, p.stdout[-500:]
    assert ids["n1"] > 1.2 * ids["n0"] and ids["np1"] > 1.1 * ids["np0"]


def test_perturb_sets_one_device_only():
    text = variation.perturb(CELLS, "pair", 1, 0.0123, "_p1")
    assert ".subckt pair_p1" in text and ".ends pair_p1" in text
    assert re.findall(r"delvtrand=(\S+)", text) == ["1.230000e-02"]
    assert "delvtrand" in text.split("+ nfin=2 m=4")[1].splitlines()[0]
    with pytest.raises(ValueError):
        variation.perturb(CELLS, "pair", 3, 0.01, "_p")
