#!/usr/bin/env python3
#------------------------------------------------------------------------------
# divider_fmax.py  Divider count above the ring's top frequency
#------------------------------------------------------------------------------
"""Usage:
    divider_fmax.py [--corner tt] [--out DIR]
    divider_fmax.py --sweep [--corner tt] [--out DIR]
    divider_fmax.py --report RUN.txt ... [--state STATE.txt] > doc/divider_fmax.txt
"""

import argparse
import math
import pathlib
import re
import sys

import blocks
import measure
import ring
from divider import RATIOS
from deckrun import (BenchError, Runner, corner_arguments, corner_settings, cpu_minutes, folder_of, run_main,
                     run_ngspice)

TOP_BAND      = 31
MULTIPLE      = 1.26      # 1.1 times the ring's top, on a die that mismatch makes 14% fast
CHECK_PERIODS = 1         # the first fb period steps through every state of its ratio once
SWEEP_PERIODS = 2
RELEASE       = 50e-12
FIRST_EDGE    = 0.4e-9    # allowance from release to the first fb edge, 0.24 ns at ss
SWEEP_TOP     = 8.0       # highest multiple that the sweep tries
SWEEP_STEPS   = 7
WAVE          = ["clock", "fb", "clear"]

#------------------------------------------------------------------------------
# Counts from the waves
#------------------------------------------------------------------------------

def fb_counts(time, clock, fb, clear, vdd):
    """Input cycles between successive fb rising edges after div_clr falls."""
    falls = measure.rising_edges(time, -clear, level=-vdd / 2)
    if len(falls) != 1:
        raise measure.MeasureError(f"div_clr fell {len(falls)} times, not once")
    clocks = measure.rising_edges(time, clock)
    if len(clocks) < 2:
        raise measure.MeasureError("the input clock holds fewer than two rising edges")
    edges = measure.rising_edges(time, fb, after=falls[0])
    return [measure.count_between(clocks, edges[index], edges[index + 1]) for index in range(len(edges) - 1)]


def counts_right(counts, ratio, periods):
    """Whether at least periods fb periods came after release, each of exactly ratio input cycles."""
    if ratio not in RATIOS or periods < 1:
        raise BenchError(f"no divide ratio {ratio} or no period to judge")
    return len(counts) >= periods and all(count == ratio for count in counts)


def stop_time(ratio, hertz, periods):
    return RELEASE + FIRST_EDGE + (periods * ratio + 1) / hertz


def highest_counting(passes, low, high, steps):
    """(highest passing, lowest failing) frequency of a bisection on a log scale.

    passes(hertz) is the verdict at one frequency; low must pass and high is
    taken to fail. None in the second place means that high itself passed.
    """
    if not 0 < low < high or steps < 1:
        raise BenchError(f"no bisection from {low:g} to {high:g} Hz in {steps} steps")
    if not passes(low):
        return None, low
    if passes(high):
        return high, None
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def ring_top(runner):
    """Band 31 at the top of the vctrl window, the ring bench's fmax, in Hz."""
    _, high = ring.window_ends(runner.settings)
    return ring.measure_points(runner, [(TOP_BAND, high)], "ring_top")[(TOP_BAND, high)]


def count_run(runner, ratio, hertz, periods):
    """(counts right, fb counts) of one run at one input frequency."""
    msel, sel1, sel0 = RATIOS[ratio]
    params = {"fin": f"{hertz:.6g}", "msel": msel, "sel1": sel1, "sel0": sel0, "trel": f"{RELEASE:.6g}",
              "tstop": f"{stop_time(ratio, hertz, periods):.6g}"}
    folder, text = runner.deck("divider_fmax_tb", params)
    run_ngspice(folder, "divider_fmax_tb", text, expect_end="divider fmax run finished")
    waves = measure.read_wrdata(folder / "divider_fmax.txt", WAVE)
    counts = fb_counts(waves["time"], waves["clock"], waves["fb"], waves["clear"], runner.settings["vdd"])
    return counts_right(counts, ratio, periods), counts


def divider_fmax_command(args):
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "divider_fmax", corner), settings)
    top = ring_top(runner)
    print(f"ring_fmax_ghz = {top / 1e9:.4f}")
    if args.sweep:
        sweep(runner, top)
    else:
        hertz = MULTIPLE * top
        found = blocks.in_parallel(*[lambda ratio=ratio: (ratio, *count_run(runner, ratio, hertz, CHECK_PERIODS))
                                     for ratio in RATIOS])
        for ratio, good, counts in found:
            print(f"ratio {ratio} at {hertz / 1e9:.3f} GHz: counts {counts}{'' if good else '  MISCOUNT'}",
                  file=sys.stderr)
        print(f"test_ghz = {hertz / 1e9:.4f}")
        print(f"test_multiple = {MULTIPLE:.4g}")
        print(f"miscounts = {sum(not good for _, good, _ in found)}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


def sweep(runner, top):
    """Highest counting frequency of each ratio by bisection, two ratios at a time."""
    def one(ratio):
        def passes(hertz):
            good, counts = count_run(runner, ratio, hertz, SWEEP_PERIODS)
            print(f"ratio {ratio} at {hertz / 1e9:.3f} GHz: counts {counts}{'' if good else '  MISCOUNT'}",
                  file=sys.stderr)
            return good
        return ratio, highest_counting(passes, MULTIPLE * top, SWEEP_TOP * top, SWEEP_STEPS)
    worst = None
    for ratio, (passed, failed) in blocks.in_parallel(*[lambda ratio=ratio: one(ratio) for ratio in RATIOS]):
        shown = "none" if passed is None else f"{passed / 1e9:.3f}"
        above = "none" if failed is None else f"{failed / 1e9:.3f}"
        print(f"n{ratio}_pass_ghz = {shown}")
        print(f"n{ratio}_fail_ghz = {above}")
        value = 0.0 if passed is None else passed
        worst = value if worst is None else min(worst, value)
    print(f"fmax_ghz = {worst / 1e9:.4f}")
    print(f"fmax_ratio = {worst / top:.4f}")


#------------------------------------------------------------------------------
# Record of the sweep
#------------------------------------------------------------------------------

def sweep_figures(text):
    """{name: value} of a sweep's printed figures; every ratio's pair and the totals must be there."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        if value == "none":
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    wanted = ["ring_fmax_ghz", "fmax_ghz", "fmax_ratio"] + [f"n{ratio}_{side}_ghz" for ratio in RATIOS
                                                           for side in ("pass", "fail")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"the sweep printed no {', '.join(missing)}")
    if any(found[name] is None for name in ("ring_fmax_ghz", "fmax_ghz", "fmax_ratio")):
        raise BenchError("the sweep's totals are not numbers")
    return found


def report_command(args):
    lines = ["Generated by benches/divider_fmax.py --report from the runs of make divider-fmax (benches/rows.mk)"]
    if args.state:
        state = [line for line in pathlib.Path(args.state).read_text().split("\n") if line.strip()]
        if not state:
            raise BenchError(f"{args.state} names no commit")
        changed = [line.split()[-1] for line in state[1:]]
        lines.append(f"on commit {state[0]}" + (f" with {', '.join(changed)} changed" if changed else "")
                     + ". Do not edit.")
    lines += ["",
              "Highest input frequency (pass) at which the divider, biased from cgm_bias and driven by a",
              "0.25 V sine through 255 ohm, counts two fb periods right after div_clr, and the lowest",
              f"frequency tried above it (fail). Each ratio is bisected in {SWEEP_STEPS} steps on a log scale from "
              f"{MULTIPLE}",
              f"to {SWEEP_TOP} times band 31 at the window top (ring). ratio is the lowest pass over ring GHz.",
              "",
              "corner  ring GHz" + "".join(f"  {f'N = {ratio} GHz':>15}" for ratio in RATIOS) + "  ratio"]
    for path in args.report:
        corner = pathlib.Path(path).stem
        found = sweep_figures(pathlib.Path(path).read_text())
        pairs = []
        for ratio in RATIOS:
            passed, failed = found[f"n{ratio}_pass_ghz"], found[f"n{ratio}_fail_ghz"]
            pairs.append(f"{'none' if passed is None else f'{passed:.2f}':>7} / "
                         f"{'none' if failed is None else f'{failed:.2f}':<5}")
        lines.append(f"{corner:<6}  {found['ring_fmax_ghz']:8.3f}" + "".join(f"  {pair:>15}" for pair in pairs)
                     + f"  {found['fmax_ratio']:5.2f}")
    print("\n".join(lines))


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad divider count above the ring's top"))
    parser.add_argument("--sweep", action="store_true", help="bisect each ratio's highest counting frequency")
    parser.add_argument("--report", nargs="+", metavar="RUN", help="tabulate sweep outputs named CORNER.txt")
    parser.add_argument("--state", help="commit and changed files of the sweep")
    args = parser.parse_args()
    if args.report:
        run_main(report_command, args)
    else:
        run_main(divider_fmax_command, args)

if __name__ == "__main__":
    main()
