from pathlib import Path

import pytest

from qlk import common, deck

CLEAN = """Circuit: bench
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
vbn0                =  3.412345e-01
tup                 =  2.107890e-09 targ=  2.107890e-09 trig=  0.000000e+00
kop = failed
Total analysis time (seconds) = 0.12
"""


def test_parse_meas_values_and_failed():
    m = common.parse_meas(CLEAN)
    assert m["vbn0"] == pytest.approx(0.3412345)
    assert m["tup"] == pytest.approx(2.10789e-9)
    assert m["kop"] is None


def test_parse_meas_keys_are_lower_case():
    assert common.parse_meas("VBN0 = 1e-3\n") == {"vbn0": 1e-3}


def test_need_returns_in_the_order_asked():
    m = {"a": 1.0, "b": -2.0}
    assert common.need(m, "b", "a") == [-2.0, 1.0]
    assert common.need(m, "A") == [1.0]


def test_need_raises_on_a_failed_measure():
    with pytest.raises(common.SimError, match="kop"):
        common.need(common.parse_meas(CLEAN), "vbn0", "kop")


def test_need_raises_on_a_missing_measure():
    with pytest.raises(common.SimError, match="nothere"):
        common.need(common.parse_meas(CLEAN), "nothere")


def test_garbled_value_is_not_a_figure():
    with pytest.raises((common.SimError, ValueError)):
        common.need(common.parse_meas("vbn0 = 0.3.4\n"), "vbn0")
    with pytest.raises(common.SimError):
        common.need(common.parse_meas("vbn0 = nan\n"), "vbn0")


def test_check_log_passes_a_finished_run():
    common.check_log(CLEAN)


def test_check_log_raises_without_the_end():
    with pytest.raises(common.SimError, match="did not finish"):
        common.check_log(CLEAN.replace("Total analysis time", "Total"))


def test_check_log_raises_on_timestep_too_small():
    with pytest.raises(common.SimError, match="Timestep too small"):
        common.check_log("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n" + CLEAN)


def test_check_log_raises_on_an_error_line_and_a_bad_exit():
    with pytest.raises(common.SimError):
        common.check_log("Error: no such vector v(xx)\n" + CLEAN)
    with pytest.raises(common.SimError, match="exit 1"):
        common.check_log(CLEAN, returncode=1)


def test_check_log_allow_covers_only_its_own_line():
    common.check_log("Warning: could not find a model\n" + CLEAN, allow=("Warning:",))
    with pytest.raises(common.SimError):
        common.check_log("Warning: could not find a model\n" + CLEAN, allow=("nothing like it",))


def test_check_log_end_mark_within_a_thousandth_of_tstop():
    common.check_log("qlk_tend = 4.9980e-08\n", tstop=50e-9)
    with pytest.raises(common.SimError):
        common.check_log("qlk_tend = 4.9e-08\n", tstop=50e-9)
    with pytest.raises(common.SimError):
        common.check_log(CLEAN, tstop=50e-9)


def test_env_without_signoff_variables_raises():
    with pytest.raises(common.SimError, match="SIGNOFF_HEADER"):
        common.Env({})


def test_dev_env_refuses_an_unknown_corner():
    with pytest.raises(SystemExit):
        common.dev_env("sf")


def test_figure_prints_what_parse_meas_reads(capsys):
    common.figure("duty_pct", 49.875, "{:.3f}")
    assert common.parse_meas(capsys.readouterr().out) == {"duty_pct": 49.875}


class Args:
    def __init__(self, rest):
        self.rest = rest


def _env(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "c.spice").write_text("* cells\n")
    return common.Env({"SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "c.spice"), "SIGNOFF_DIR": str(tmp_path)})


BENCH = """* a plain bench
.meas tran vbn_a find v(vbn) at=5n
let ibias = 1
echo "start_ok = $ok_s"
.end
"""


def test_deck_prints_only_its_own_measures(tmp_path, monkeypatch, capsys):
    path = tmp_path / "bench.sp"
    path.write_text(BENCH)
    seen = {}

    def fake(text, folder, name, **kw):
        seen["text"] = text
        return "vbn_a = 0.34\nibias = 1.0e1\nstart_ok = 1\nother = 5\nTotal analysis time\n"

    monkeypatch.setattr(common, "run_ngspice", fake)
    deck.main(_env(tmp_path), Args([str(path)]))
    out = common.parse_meas(capsys.readouterr().out)
    assert out == {"vbn_a": 0.34, "ibias": 10.0, "start_ok": 1.0}
    assert seen["text"].startswith("* a plain bench\n.include ")


def test_deck_raises_on_a_failed_measure(tmp_path, monkeypatch, capsys):
    path = tmp_path / "bench.sp"
    path.write_text(BENCH)
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: "vbn_a = failed\nstart_ok = 1\n")
    with pytest.raises(common.SimError, match="vbn_a"):
        deck.main(_env(tmp_path), Args([str(path)]))
    assert capsys.readouterr().out == ""


def test_deck_without_a_name_raises(tmp_path):
    with pytest.raises(common.SimError):
        deck.main(_env(tmp_path), Args([]))


CASES = Path(__file__).resolve().parent / "cases"


def test_a_real_log_with_a_failed_measure():
    log = (CASES / "blocks_meas_failed.log").read_text()
    m = common.parse_meas(log)
    assert m["tup"] == pytest.approx(1.5e-9)
    assert m["vmax"] == pytest.approx(1.0)
    with pytest.raises(common.SimError, match="tnever"):
        common.need(m, "tup", "tnever")
    with pytest.raises(common.SimError, match="Error"):
        common.check_log(log)
