#------------------------------------------------------------------------------
# test_flow.py  Reading the ORFS reports of criquad_ctrl
#------------------------------------------------------------------------------
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import flow

SLACKS = """setup  slow   1.51237
hold   slow   0.03481
setup  fast   2.89002
hold   fast   0.02140
"""

ROUTE = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__route__wirelength": 4810,
}

PLACE = {"detailedplace__design__violations": 0}

FILL = {"design__violations": 0}

REPORT = {
    "finish__design__instance__count__stdcell": 2655,
    "finish__design__core__area": 508.2,
    "finish__design__die__area": 630.5,
    "finish__design__instance__utilization": 0.4472,
}


def figures(route=ROUTE, report=REPORT, slacks=SLACKS, place=PLACE, fill=FILL):
    metrics = {"3_5_place_dp": place, "5_2_route": route, "5_3_fillcell": fill,
               "6_report": report}
    return flow.layout_figures(metrics, flow.parse_corner_slack(slacks, "test"))


#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------

def test_known_answer():
    result = figures()
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(1.51237)
    assert result["hold_slack_ns"] == pytest.approx(0.02140)
    assert result["setup_slack_fast_ns"] == pytest.approx(2.89002)
    assert result["cells"] == 2655
    assert result["core_area_um2"] == pytest.approx(508.2)
    assert result["die_area_um2"] == pytest.approx(630.5)
    assert result["utilization_pct"] == pytest.approx(44.72)


def test_violations_add_up():
    route = dict(ROUTE, detailedroute__route__drc_errors=7,
                 detailedroute__antenna__violating__nets=2)
    result = figures(route, place={"detailedplace__design__violations": 3},
                     fill={"design__violations": 1})
    assert result["violations"] == 13
    assert result["drc_violations"] == 7
    assert result["antenna_violations"] == 2
    assert result["placement_violations"] == 4


def test_metrics_json():
    metrics = flow.read_metrics(json.dumps(ROUTE), "test")
    assert flow.count_metric(metrics, "detailedroute__route__drc_errors", "test") == 0


#------------------------------------------------------------------------------
# Worst of two corners
#------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, worst, corner", [
    (-0.120, 0.350, -0.120, "slow"),
    (0.350, -0.120, -0.120, "fast"),
    (12.0, 5.0, 5.0, "fast"),
    (5.0, 12.0, 5.0, "slow"),
])
def test_worst_corner(slow, fast, worst, corner):
    slacks = {("hold", "slow"): slow, ("hold", "fast"): fast,
              ("setup", "slow"): 100.0, ("setup", "fast"): 100.0}
    assert flow.worst_slack(slacks, "hold") == (worst, corner)


def test_worst_corner_in_report_order():
    swapped = "\n".join(reversed(SLACKS.strip().splitlines()))
    for text in (SLACKS, swapped):
        result = figures(slacks=text.replace("0.03481", "-0.00500"))
        assert result["hold_slack_ns"] == pytest.approx(-0.005)


#------------------------------------------------------------------------------
# Garbled or missing input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    SLACKS.replace("0.03481", "nan"),
    SLACKS.replace("0.03481", "1000000000000000019884624838656.00000"),
    SLACKS.replace("hold   fast   0.02140", "hold   fast"),
    SLACKS.replace("hold   fast   0.02140\n", ""),
    SLACKS + "setup  slow   1.00000\n",
    SLACKS.replace("fast", "typ"),
    "",
])
def test_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slack(text, "test")


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", None),
    ("detailedroute__route__drc_errors", "N/A"),
    ("detailedroute__route__drc_errors", 1.5),
    ("detailedroute__antenna__violating__nets", -1),
])
def test_garbled_route_metric_fails(key, value):
    with pytest.raises(flow.FlowError):
        figures(route=dict(ROUTE, **{key: value}))


@pytest.mark.parametrize("key", sorted(REPORT))
def test_missing_report_metric_fails(key):
    report = {name: value for name, value in REPORT.items() if name != key}
    with pytest.raises(flow.FlowError):
        figures(report=report)


def test_missing_placement_check_fails():
    with pytest.raises(flow.FlowError):
        figures(fill={"flow__errors__count": 0})


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "{}"])
def test_garbled_metrics_json_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(text, "test")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.collect(flow.step_folders(tmp_path, "base"))
