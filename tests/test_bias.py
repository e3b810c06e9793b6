#------------------------------------------------------------------------------
# test_bias.py  icp_ref times R1 over temperature
#------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bias  # noqa: E402
from deckrun import BenchError  # noqa: E402

VALUES = {0: 0.0831, 15: 0.0834, 30: 0.0836, 45: 0.0838, 60: 0.0840, 75: 0.0841, 90: 0.0842, 105: 0.0843}
LOG = "\n".join(["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "icpr_v = 0.08358"] +
                [f"icpr_v_t{temp} = {value}" for temp, value in VALUES.items()] + ["bias run finished"])


# Values by temperature

def test_every_temperature_is_read():
    assert bias.temperature_values(LOG, "icpr_v") == pytest.approx(VALUES)


@pytest.mark.parametrize("change", [
    ("icpr_v_t45 = 0.0838\n", ""),
    ("icpr_v_t45 = 0.0838", "icpr_v_t45 = abc"),
    ("icpr_v_t45 = 0.0838", "icpr_v_t45 = nan"),
    ("icpr_v_t45", "icpr_v_t50"),
])
def test_a_missing_or_garbled_temperature_fails(change):
    with pytest.raises(BenchError):
        bias.temperature_values(LOG.replace(*change), "icpr_v")


def test_the_corner_value_is_not_taken_for_a_temperature():
    assert "icpr_v_t" not in LOG.split("\n")[1]
    assert bias.temperature_values(LOG, "icpr_v")[0] == pytest.approx(0.0831)


# Drift against the corner's own temperature

def test_drift_known_answer():
    deviation, temp = bias.drift(1.0, {0: 0.98, 60: 1.01, 105: 1.03})
    assert deviation == pytest.approx(3.0)
    assert temp == 105


def test_drift_takes_the_larger_side_in_either_order():
    assert bias.drift(1.0, {0: 1.03, 105: 0.98}) == pytest.approx((3.0, 0))
    assert bias.drift(1.0, {0: 0.98, 105: 1.03}) == pytest.approx((3.0, 105))
    assert bias.drift(1.0, {0: 0.96, 105: 1.03}) == pytest.approx((4.0, 0))


def test_a_fall_counts_as_much_as_a_rise():
    assert bias.drift(1.0, {0: 0.94})[0] == pytest.approx(bias.drift(1.0, {0: 1.06})[0])


def test_a_doubled_value_is_far_outside_the_row():
    assert bias.drift(0.08, {0: 0.08, 105: 0.16})[0] == pytest.approx(100.0)
    assert bias.drift(0.16, {0: 0.08, 105: 0.16})[0] == pytest.approx(50.0)


def test_drift_at_the_corner_temperature_is_zero():
    assert bias.drift(0.0843, {105: 0.0843}) == pytest.approx((0.0, 105))


@pytest.mark.parametrize("reference, values", [(1.0, {}), (0.0, {0: 1.0}), (1.0, {0: -1.0}), (-1.0, {0: -1.02})])
def test_no_or_nonpositive_values_fail(reference, values):
    with pytest.raises(BenchError):
        bias.drift(reference, values)
