#------------------------------------------------------------------------------
# test_junctions.py  Junction areas on every fin device of spice/
#------------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import junctions


def value(text, key):
    expression = re.search(rf"\b{key}=\{{([^}}]*)\}}", text)[1]
    return eval(expression, {"units": 3})


def test_area_and_perimeter_follow_nfin():
    line = "N1 q_n d_p track vss nmos_lvt l=20n nfin={3*units}   $ comment kept"
    done = junctions.with_junctions(line)
    assert done.endswith("$ comment kept")
    assert value(done, "asej") == pytest.approx(9 * 27e-9 * 34e-9)
    assert value(done, "adej") == pytest.approx(9 * 27e-9 * 34e-9)
    assert value(done, "psej") == pytest.approx(9 * 27e-9 + 2 * 34e-9)
    assert value(done, "pdej") == pytest.approx(9 * 27e-9 + 2 * 34e-9)


def test_rewrite_is_idempotent_and_replaces_wrong_values():
    line = "Nx d g s vss nmos_lvt l=20n nfin=4 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7"
    once = junctions.with_junctions(line)
    assert "1e-15" not in once
    assert junctions.with_junctions(once) == once
    assert junctions.missing(line) == [line]
    assert junctions.missing(once) == []


def test_sum_in_nfin_is_bracketed():
    done = junctions.with_junctions("Ny d g s vss nmos_lvt l=20n nfin={units+1}")
    assert value(done, "asej") == pytest.approx(4 * 27e-9 * 34e-9)


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.sp")), ids=lambda path: path.name)
def test_every_device_carries_junctions(path):
    assert junctions.missing(path.read_text()) == []
