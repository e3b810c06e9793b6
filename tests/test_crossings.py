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
