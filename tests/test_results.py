import pytest

import results


def readme(rows):
    return "\n".join(["intro", results.BEGIN, "", "| row | limit | unit | from | values (corner, condition) | state |",
                      "|---|---|---|---|---|---|", *rows, "", results.END, "after"])


def test_table_values_reads_each_rows_values_cell():
    text = readme(["| jitter | ≤ 4 | ps | model | tt: 2.546; ss: 2.88; ff: 2.469 | met |",
                   "| relock | ≤ 1 | us | model | tt: 0.872; ss: 0.68; ff: 0.968 | met |"])
    got = results.table_values(text)
    assert got == {"jitter": "tt: 2.546; ss: 2.88; ff: 2.469", "relock": "tt: 0.872; ss: 0.68; ff: 0.968"}


def test_a_readme_without_the_table_fails():
    with pytest.raises(ValueError):
        results.table_values("no markers here")
    with pytest.raises(ValueError, match="no table"):
        results.table_values(readme(["a line that is no row"]))


def test_the_model_rows_name_the_run_they_are_compared_on():
    assert results.source({"figure": "loop.model_fine_error_lsb"}) == "model against the settling run"
    assert results.source({"figure": "loop.model_overshoot_error_pct"}) == "model against the quiet run"
    assert results.source({"figure": "loop.model_settle_error_pct"}) == "model against the quiet run"
    assert results.source({"figure": "model.jtf_bw_mhz"}) == "model"
