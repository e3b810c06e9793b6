#------------------------------------------------------------------------------
# test_crossings.py  Reading signoff sim's output at a crossing
#------------------------------------------------------------------------------
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import crossings

GOOD = """pfd ss_cold: reset_ps=87.21, slope_ratio=1.02
row pfd_reset, met on the schematic: 87.21 ps (at least 40, at most 100) at ss_cold
row pfd_dead_zone, not met on the schematic: 0.61 (at least 0.8, at most 1.2) at ss_cold
"""


def test_rows_and_status():
    rows = crossings.parse_rows(GOOD, "pfd", "ss_cold")
    assert [row for row, _, _ in rows] == ["pfd_reset", "pfd_dead_zone"]
    assert rows[1][1].startswith("not met")
    text, missed = crossings.table_text([("pfd", "ss_cold", rows, None), ("ring", "ss_cold", [], "exited 1")],
                                        "crossings.py")
    assert missed == 2
    assert "bench failed" in text


def test_no_figures_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows(GOOD.split("\n", 1)[1], "pfd", "ss_cold")


def test_other_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows(GOOD.replace("pfd ss_cold:", "pfd ff_hot_low:"), "pfd", "ff_hot_low")


def test_no_rows_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("pfd ss_cold: reset_ps=87.21\n", "pfd", "ss_cold")


#------------------------------------------------------------------------------
# Figure lines and the wire study's table
#------------------------------------------------------------------------------

import wire_study


def test_figures_read_with_their_values():
    figures = crossings.parse_figures(GOOD, "pfd", "ss_cold")
    assert figures == {"reset_ps": 87.21, "slope_ratio": 1.02}


def test_figures_of_a_labelled_corner():
    text = "ring tt cwire=3e-16: fmin_ghz=2.8, overlap_pct=79.2\n"
    assert crossings.parse_figures(text, "ring", "tt cwire=3e-16")["fmin_ghz"] == 2.8
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text, "ring", "tt")


@pytest.mark.parametrize("line", ["pfd ss_cold: reset_ps=high", "pfd ss_cold: reset_ps 87.2"])
def test_garbled_figure_fails(line):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(line + "\n", "pfd", "ss_cold")


def wire_results(missing=None):
    values = {"fmin_ghz": 2.7, "fmax_ghz": 6.0, "overlap_pct": 80.0, "spur_dbc": -46.0, "error_deg": 2.0}
    results = {}
    for bench in wire_study.BENCHES:
        for at in (None, wire_study.DOUBLED):
            shift = 0.5 if at else 0.0
            found = {name: value + shift for name, value in values.items()}
            error = None
            if (bench, at) == missing:
                found, error = {}, "printed no figures"
            results[(bench, "tt", at)] = (found, error)
    return results


def test_wire_table_gives_both_loads_and_the_change():
    text, failed = wire_study.table_text(wire_results(), ["tt"], "abc1234")
    assert failed == 0
    row = next(line for line in text.splitlines() if line.startswith("ring.overlap_pct"))
    assert row.split()[2:5] == ["80", "80.5", "+0.5"]
    assert "on commit abc1234" in text


def test_wire_table_counts_a_failed_run():
    text, failed = wire_study.table_text(wire_results(("spur", wire_study.DOUBLED)), ["tt"], "abc1234")
    assert failed == 1
    row = next(line for line in text.splitlines() if line.startswith("spur.spur_dbc"))
    assert "failed" in row
    assert "spur at tt cwire=3e-16: printed no figures" in text
