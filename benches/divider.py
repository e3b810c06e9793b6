#!/usr/bin/env python3
#------------------------------------------------------------------------------
# divider.py  Divider count from every start state
#------------------------------------------------------------------------------
"""Usage:
    divider.py [--corner tt] [--out DIR]
"""

import argparse
import math
import random
import sys

from deckrun import (BenchError, corner_settings, printed, folder_of, Runner, run_cases, corner_arguments,
                     run_main, cpu_minutes)

#------------------------------------------------------------------------------
# Divider clear and recovery
#------------------------------------------------------------------------------

RATIOS = {12: (0, 0, 0), 13: (0, 0, 1), 14: (0, 1, 0), 15: (0, 1, 1), 16: (1, 0, 0)}

LATCHES = ["xdiv.xpre.m1", "xdiv.pclk", "xdiv.xpre.m2", "xdiv.xpre.q2", "xdiv.xpre.m3", "xdiv.xpre.q3",
           "xdiv.xcnt.ma", "fb", "xdiv.xcnt.mb", "xdiv.xcnt.b"]

UNUSED = {
    "pre101_cnt11": [1, 1, 0, 0, 1, 1, 1, 1, 1, 1],
    "pre111_cnt11": [1, 1, 1, 1, 1, 1, 1, 1, 1, 1],
    "pre101_split": [0, 1, 1, 0, 0, 1, 0, 1, 0, 1],
}
SEEDS = [11, 23, 37, 41]
SWING = 0.28

# div_clr rises at 0.2 ns. At ss every latch is on its cleared side by 0.32 ns
# and the slowest, fb, at 90% of its cleared level by 0.59 ns.
FIN        = 4e9        # Hz, the input clock
RELEASE    = 0.65e-9    # div_clr falls, on a falling input edge
FIRST_EDGE = 1.5        # input periods from the release to fb's first rise, at most
MARGIN     = 0.25       # input periods of run after the latest third fb rise allowed


def start_states(ratio):
    """{label: latch bits} of the unused states and one random draw for each seed."""
    starts = dict(UNUSED)
    for seed in SEEDS:
        draw = random.Random(seed * 100 + ratio)
        starts[f"seed{seed}"] = [draw.randint(0, 1) for _ in LATCHES]
    return starts


def divider_case(ratio, bits, fin=FIN, release=RELEASE):
    """(params, .ic lines) of one start state: released at release, run to fb's third rise at the latest."""
    msel, sel1, sel0 = RATIOS[ratio]
    # A stop time off the deck's 0.02/fin print grid left some runs a last step
    # of a few 1e-24 s, on which ngspice stopped with a time step too small.
    grid = 0.02 / fin
    stop = math.ceil((release + (2 * ratio + FIRST_EDGE + MARGIN) / fin) / grid - 1e-6) * grid
    params = {"msel": msel, "sel1": sel1, "sel0": sel0, "trel": f"{release:.6g}", "tstop": f"{stop:.6g}",
              "fin": f"{fin:.6g}"}
    start = []
    for name, bit in zip(LATCHES, bits or []):
        high, low = ("{vdd}", f"{{vdd-{SWING}}}") if bit else (f"{{vdd-{SWING}}}", "{vdd}")
        start.append(f".ic v({name}_p)={high} v({name}_n)={low}")
    return params, "\n".join(start)


def divider_verdict(ratio, log, fin=FIN):
    """Whether a divider case raises fb on the first input cycle after the release and counts right from there."""
    if isinstance(log, BenchError):
        return False, str(log)
    try:
        first, count = printed(log, "count_first"), printed(log, "count")
        held, delay = printed(log, "fb_during_clear"), printed(log, "delay_clr_fb_ps")
    except BenchError as error:
        return False, str(error)
    # A latch left out of the clear delays fb's first rise by whole input
    # cycles, while every period after it still counts right.
    prompt = 0 < delay * 1e-12 * fin < FIRST_EDGE
    good = abs(first - ratio) < 0.05 and abs(count - ratio) < 0.05 and held < -0.15 and prompt
    return good, f"count_first {first:.3f} count {count:.3f} fb_during_clear {held:.3f} delay {delay:.1f} ps"


def divider_command(args):
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "divider", corner), settings)
    cases, ratios = [], {}
    for ratio in RATIOS:
        for label, bits in start_states(ratio).items():
            cases.append((f"n{ratio}_{label}", *divider_case(ratio, bits)))
            ratios[cases[-1][0]] = ratio
    failures = 0
    for label, log in run_cases(runner, "divider_tb", cases).items():
        good, text = divider_verdict(ratios[label], log)
        failures += not good
        print(f"{label}: {'pass' if good else 'FAIL'} {text}", file=sys.stderr)
    print(f"divider_cases = {len(cases)}")
    print(f"divider_failures = {failures}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad divider clear and recovery"))
    run_main(divider_command, parser.parse_args())

if __name__ == "__main__":
    main()
