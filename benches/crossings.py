#!/usr/bin/env python3
#------------------------------------------------------------------------------
# crossings.py  Sign-off benches at the corner crossings
#------------------------------------------------------------------------------
"""Usage:
    crossings.py [--benches ring,spur,...] [--corners ss_cold,...] [--jobs 3] [--out doc/crossings.txt]
"""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ["ss_cold", "ff_hot_low", "ff_hot_high", "ss_rc_low", "ff_rc_high"]
BENCHES = ["ring", "spur", "quad", "pfd", "lock_sampler", "divider", "divider_fmax", "bias", "model"]


class CrossingError(Exception):
    pass


#------------------------------------------------------------------------------
# One bench at its crossings
#------------------------------------------------------------------------------

def simulate(bench, corner, config=CONFIG, at=None, folder="crossings"):
    """One bench at one corner, its commit, exit code and output kept in its run folder as sim.txt."""
    command = ["signoff", "sim", config, bench, "--corner", corner] + (["--at", at] if at else [])
    out = run_folder(bench, corner, at, folder)
    out.mkdir(parents=True, exist_ok=True)
    command += ["--out", str(out.relative_to(ROOT))]
    commit = commit_text()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (out / "sim.txt").write_text(f"commit {commit}\nexit {done.returncode}\n{text}")


def run_folder(bench, corner, at=None, folder="crossings"):
    return ROOT / "build" / "signoff" / folder / f"{bench}_{corner}{'_' + at.replace('=', '') if at else ''}"


def row_names(config=CONFIG):
    """{about: row name} of every [[spec]] in a configuration and the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    names = {spec["about"]: spec["name"] for spec in data.get("spec", []) if "about" in spec}
    return names | (row_names(data["include"]) if "include" in data else {})


def report_rows(bench, corner, at=None, folder="crossings"):
    """[(row, status, value)] from the table that signoff sim wrote in a run folder, or the bench's error."""
    run = run_folder(bench, corner, at, folder)
    label = f"{corner} {at}" if at else corner
    table = run / "spec" / "table.md"
    if not table.exists():
        raise CrossingError(f"{bench} at {corner} left no table in {run}")
    names, rows = row_names(), []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] not in names:
            raise CrossingError(f"{table}: unreadable row '{line}'")
        about, limit, worst, unit, where, _, _, status = cells
        if worst and where != label:
            raise CrossingError(f"{bench}: row {names[about]} judged at {where}, not {label}")
        rows.append((names[about], status, f"{worst} {unit} ({limit})".strip() if worst else status))
    if not any(status.startswith(("met", "missed")) for _, status, _ in rows):
        logs = sorted(run.glob("spec/*/*/command.log"))
        last = logs[0].read_text().strip().splitlines()[-1:] if logs else ["no command log"]
        raise CrossingError(f"{bench} at {label} measured no row ({last[0] if last else 'empty log'})")
    return rows


def run_commit(bench, corner, at=None, folder="crossings"):
    """The commit that simulate recorded for the run left in a run folder."""
    path = run_folder(bench, corner, at, folder) / "sim.txt"
    if not path.exists():
        raise CrossingError(f"{bench} at {corner} has no recorded run in {path.parent}")
    found = re.match(r"commit (.+)\nexit -?\d+\n", path.read_text())
    if not found:
        raise CrossingError(f"{path} does not begin with its commit and exit code")
    return found[1]


def commit_text():
    """The commit that the runs were made on, marked when spice/, benches/ or signoff/ differ from it.

    signoff/pending is left out, since no bench reads it.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "signoff",
                            ":(exclude)signoff/pending"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or dirty.returncode:
        raise CrossingError("git could not name the commit")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def run_bench(bench, corner, again=False, commit=None):
    """One bench at one crossing, in a folder of its own so that runs can overlap.

    With again nothing is run, and the rows come from the run left in the
    folder, made on the commit that it recorded or on the commit given.
    """
    if not again:
        simulate(bench, corner)
    commit = commit or run_commit(bench, corner)
    # signoff sim exits non-zero when a row is missed, so the rows are read from its table
    try:
        rows, error = report_rows(bench, corner), None
    except CrossingError as failed:
        rows, error = [], str(failed)
    print(f"{bench} {corner}: {'failed' if error else 'ran'}", file=sys.stderr, flush=True)
    return bench, corner, rows, error, commit


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def table_text(results, command, commit="unknown"):
    lines = [f"# Generated by benches/crossings.py ({command}) on commit {commit}; do not edit.",
             "# signoff sim of each bench at each crossing of benches/crossings.toml, on the schematic.",
             "",
             f"{'bench':<14}{'crossing':<12}{'row':<26}{'status':<36}figure"]
    missed = 0
    for bench, corner, rows, error, *_ in results:
        if error:
            lines.append(f"{bench:<14}{corner:<12}{'-':<26}{'bench failed':<36}{error}")
            missed += 1
            continue
        for row, status, value in rows:
            lines.append(f"{bench:<14}{corner:<12}{row:<26}{status:<36}{value}")
            missed += not status.startswith("met")
    lines += ["", f"# {missed} of {sum(max(len(rows), 1) for _, _, rows, *_ in results)} lines not met or failed"]
    return "\n".join(lines) + "\n", missed


def main():
    parser = argparse.ArgumentParser(description="sign-off benches at the corner crossings")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="doc/crossings.txt")
    parser.add_argument("--again", action="store_true", help="read the runs recorded in build/, run nothing")
    parser.add_argument("--commit", help="with --again, read signoff's tables of runs made on this commit")
    args = parser.parse_args()
    benches, corners = args.benches.split(","), args.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda pair: run_bench(*pair, again=args.again, commit=args.commit),
                                [(bench, corner) for bench in benches for corner in corners]))
    commits = ", ".join(sorted({result[4] for result in results}))
    text, missed = table_text(results, " ".join(["crossings.py"] + sys.argv[1:]), commits)
    (ROOT / args.out).write_text(text)
    sys.stdout.write(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
