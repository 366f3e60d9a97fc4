from pathlib import Path

import pytest

from qlk import flow

CASES = Path(__file__).resolve().parent / "cases"


def report(name):
    return (CASES / f"flow_timing_{name}.rpt").read_text()


def test_slow_corner_known_answer():
    got = flow.corner_figures(report("slow"))
    assert got["setup"] == pytest.approx(-0.2935714, abs=1e-7)
    assert got["hold"] == pytest.approx(0.0527616, abs=1e-7)
    assert got["power"] == pytest.approx(3.77e-4)
    assert got["cell_area"] == 338
    assert got["core_area"] == pytest.approx(731.916)
    assert got["cells"] == 6481 - 3497 - 251


def test_fast_corner_known_answer():
    got = flow.corner_figures(report("fast"))
    assert got["setup"] == pytest.approx(0.7869454, abs=1e-7)
    assert got["hold"] == pytest.approx(0.0143136, abs=1e-7)
    assert got["power"] == pytest.approx(6.28e-4)


def test_time_unit_scales_the_slack():
    text = report("fast").replace(" time 1ps", " time 1ns")
    assert flow.worst_slack(text, "max") == pytest.approx(786.9454)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_both_orders(order):
    corners = {name: flow.corner_figures(report(name)) for name in order}
    got = flow.worst(corners)
    assert got["setup"] == pytest.approx(-0.2935714, abs=1e-7)
    assert got["hold"] == pytest.approx(0.0143136, abs=1e-7)
    assert got["power"] == pytest.approx(6.28e-4)


def test_worst_picks_each_figure_on_its_own():
    slow, fast = flow.corner_figures(report("slow")), flow.corner_figures(report("fast"))
    slow["hold"], fast["hold"] = 0.010, 0.020
    assert flow.worst({"slow": slow, "fast": fast})["hold"] == pytest.approx(0.010)
    assert flow.worst({"fast": fast, "slow": slow})["hold"] == pytest.approx(0.010)


def test_worst_needs_both_corners_of_one_layout():
    slow, fast = flow.corner_figures(report("slow")), flow.corner_figures(report("fast"))
    with pytest.raises(flow.ReportError):
        flow.worst({"slow": slow})
    fast["cells"] += 1
    with pytest.raises(flow.ReportError):
        flow.worst({"slow": slow, "fast": fast})


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("---- end\n", ""),
    lambda t: t.replace("---- power\n", "---- powr\n"),
    lambda t: t.replace("worst slack max -293.5714", "worst slack max INF"),
    lambda t: t.replace("worst slack max -293.5714", "worst slack max -29x.5"),
    lambda t: t.replace("worst slack min 52.7616\n", ""),
    lambda t: t.replace(" time 1ps\n", ""),
    lambda t: t.replace("(Watts)", ""),
    lambda t: t.replace("core area 731.9160 um^2\n", ""),
    lambda t: t.replace("---- check_setup\n",
                        "---- check_setup\nWarning: There are 3 unconstrained endpoints.\n"),
    lambda t: "",
])
def test_garbled_report_fails(edit):
    with pytest.raises(flow.ReportError):
        flow.corner_figures(edit(report("slow")))


def test_drc_count_is_the_final_iteration():
    route = (CASES / "flow_route.log").read_text()
    assert flow.drc_errors(route, "") == 0
    late = route.replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.drc_errors(late, "") == 3


def test_drc_never_below_the_report():
    route = (CASES / "flow_route.log").read_text()
    assert flow.drc_errors(route, (CASES / "flow_route_drc.rpt").read_text()) == 2


@pytest.mark.parametrize("route, drc", [
    ("", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ((CASES / "flow_route.log").read_text(), None),
])
def test_drc_missing_input_fails(route, drc):
    with pytest.raises(flow.ReportError):
        flow.drc_errors(route, drc)


def test_stage_times(tmp_path):
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 7:22.41[h:]min:sec. CPU time: user 686.20 sys 12.30 (158%). Peak memory: 1694980KB.\n")
    (tmp_path / "1_2_yosys.log").write_text(
        "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 9.50 sys 0.50 (100%).\n")
    rows = flow.stage_times(tmp_path)
    assert rows[0] == ("1_2_yosys", pytest.approx(3723.5), pytest.approx(10.0))
    assert rows[1] == ("5_2_route", pytest.approx(442.41), pytest.approx(698.5))
