#!/usr/bin/env python3
#------------------------------------------------------------------------------
# flow.py  criquad_ctrl through the kit's OpenROAD flow
#------------------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "criquad_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORNER_REPORT = "6_corner_slack.rpt"
METRIC_STEPS = ("3_5_place_dp", "5_2_route", "5_3_fillcell", "6_report")
LOG_TAIL_LINES = 40


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


#------------------------------------------------------------------------------
# Report parsing
#------------------------------------------------------------------------------

def read_metrics(text, source):
    """Returns the flat metrics dictionary of one ORFS step's json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not json ({error})") from None
    if not isinstance(metrics, dict) or not metrics:
        raise FlowError(f"{source}: no metrics")
    return metrics


def metric(metrics, key, source):
    """Returns one metric as a finite float."""
    if key not in metrics:
        raise FlowError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value}")
    return float(value)


def count_metric(metrics, key, source):
    """Returns a metric that must be a whole, non-negative count."""
    value = metric(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {key} = {value} is not a count")
    return int(value)


SLACK_LINE = re.compile(r"^(setup|hold)\s+(\w+)\s+(-?\d+(?:\.\d+)?)$")

# OpenSTA gives a corner with no constrained path an infinite slack.
UNCONSTRAINED_NS = 1e6


def parse_corner_slack(text, source):
    """Reads 'check corner slack_ns' lines into {(check, corner): slack_ns}.

    Every line must parse, and setup and hold must be there exactly once for
    each corner of the flow.
    """
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{source}:{number}: cannot read '{line}'")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise FlowError(f"{source}:{number}: {key[0]} at {key[1]} twice")
        slack = float(match.group(3))
        if abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"{source}:{number}: no constrained path for {key[0]} at {key[1]}")
        slacks[key] = slack
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"{source}: no slack for {', '.join(missing)}")
    extra = sorted(set(corner for _, corner in slacks) - set(CORNERS))
    if extra:
        raise FlowError(f"{source}: unknown corner {', '.join(extra)}")
    return slacks


def worst_slack(slacks, check):
    """Returns the lowest slack of one check over every corner, and its corner."""
    found = [(slack, corner) for (name, corner), slack in slacks.items()
             if name == check]
    if not found:
        raise FlowError(f"no {check} slack")
    return min(found)


def layout_figures(metrics, slacks):
    """Collects the printed figures from the step metrics and the corner slacks.

    metrics maps a step's log name (5_2_route, say) to its metrics. Placement
    is checked after detailed placement and again once the fillers are in.
    """
    route = metrics["5_2_route"]
    report = metrics["6_report"]
    drc = count_metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    antenna = count_metric(route, "detailedroute__antenna__violating__nets",
                           "5_2_route.json")
    placement = (count_metric(metrics["3_5_place_dp"], "detailedplace__design__violations",
                              "3_5_place_dp.json")
                 + count_metric(metrics["5_3_fillcell"], "design__violations",
                                "5_3_fillcell.json"))

    figures = {
        "violations": drc + antenna + placement,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "placement_violations": placement,
    }
    for check in CHECKS:
        slack, _ = worst_slack(slacks, check)
        figures[f"{check}_slack_ns"] = slack
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]

    figures["cells"] = count_metric(report, "finish__design__instance__count__stdcell",
                                    "6_report.json")
    figures["core_area_um2"] = metric(report, "finish__design__core__area",
                                      "6_report.json")
    figures["die_area_um2"] = metric(report, "finish__design__die__area",
                                     "6_report.json")
    utilization = metric(report, "finish__design__instance__utilization",
                         "6_report.json")
    if not 0 < utilization <= 1:
        raise FlowError(f"6_report.json: utilization {utilization} out of range")
    figures["utilization_pct"] = 100.0 * utilization
    return figures


#------------------------------------------------------------------------------
# Flow run
#------------------------------------------------------------------------------

def flow_home():
    home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {home}")
    return home


def step_folders(out, variant):
    return {kind: out / kind / PLATFORM / DESIGN / variant
            for kind in ("logs", "objects", "reports", "results")}


def run_flow(out, variant, cores):
    """Runs the whole ORFS flow with every output under out."""
    home = flow_home()
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    folders = step_folders(out, variant)
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)

    # The flow must read no user settings, so HOME is an empty folder of the run.
    user_home = out / "home"
    shutil.rmtree(user_home, ignore_errors=True)
    user_home.mkdir(parents=True)
    environment = dict(os.environ, HOME=str(user_home), FLOW_HOME=str(home))

    command = [
        "make", "-f", str(home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={out}",
        f"FLOW_VARIANT={variant}",
        f"NUM_CORES={cores}",
    ]
    log_path = out / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=out, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        lines = log_path.read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-LOG_TAIL_LINES:]) + "\n")
        raise FlowError(f"ORFS make failed with exit code {result.returncode}, see {log_path}")
    return folders


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def collect(folders):
    metrics = {}
    for step in METRIC_STEPS:
        name = f"{step}.json"
        metrics[step] = read_metrics(read_file(folders["logs"] / name), name)
    slack_path = folders["reports"] / CORNER_REPORT
    slacks = parse_corner_slack(read_file(slack_path), CORNER_REPORT)
    if not (folders["results"] / "6_final.odb").is_file():
        raise FlowError("no 6_final.odb")
    return layout_figures(metrics, slacks)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return seconds / 60.0


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.5f}".rstrip("0").rstrip(".")


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run criquad_ctrl through ORFS on asap7.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--variant", default="base", help="ORFS FLOW_VARIANT")
    parser.add_argument("--cores", type=int, default=2, help="threads given to OpenROAD")
    arguments = parser.parse_args()

    start = time.monotonic()
    out = pathlib.Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        folders = run_flow(out, arguments.variant, arguments.cores)
        figures = collect(folders)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figures["cpu_minutes"] = cpu_minutes()
    figures["wall_minutes"] = (time.monotonic() - start) / 60.0
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
