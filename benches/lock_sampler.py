#!/usr/bin/env python3
#------------------------------------------------------------------------------
# lock_sampler.py  Lock sampler verdicts for leads and lags
#------------------------------------------------------------------------------
"""Usage:
    lock_sampler.py [--corner tt] [--out DIR]
"""

import argparse
import sys

import offsets
from deckrun import (BenchError, corner_settings, printed, folder_of, Runner, run_cases, corner_arguments,
                     run_main, cpu_minutes)

#------------------------------------------------------------------------------
# Lock sampler
#------------------------------------------------------------------------------

LOCK_CASES  = [-1000, -100, -20, 0, 20, 100, 1000]   # fb minus ref at the detector inputs, ps
END         = "lock sampler run finished"
SKEW_LENGTH = {"cycle": 0.05}   # ends a skew run at 1.3 ns, after the first edge pair


def verdict(aim_ps, measured, clean, stable, full):
    """(misread, text) of one case; clean is expected at 20 ps and less, unclean at 100 ps and more."""
    expected = 1 if abs(aim_ps) <= 20 else 0
    wrong = clean != expected or not stable or not full
    text = (f"offset {aim_ps:+5d} ps (measured {measured * 1e12:+8.2f}): lock_clean {clean} stable {stable} "
            f"full {full}{'  MISREAD' if wrong else ''}")
    return wrong, text


def case(offset, skew):
    return f"offset{offset:+d}", {"offset": f"{offsets.source_offset(offset * 1e-12, skew):.6g}"}, ""


def lock_sampler_command(args):
    """lock_clean for equal leads and lags at the detector inputs."""
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "lock_sampler", corner), settings)

    # The skew run reads the first edges, whose skew differs from the judged
    # cycle's by some tenths of a ps, so the zero case runs first and places the rest.
    skew = offsets.skew(runner, "lock_sampler_tb", SKEW_LENGTH, END)
    _, params, _ = case(0, skew)
    logs = {"offset+0": runner.run("lock_sampler_tb", params, expect_end=END)}
    judged = offsets.judged_skew(skew, 0.0, offsets.input_offset(logs["offset+0"]))
    logs.update(run_cases(runner, "lock_sampler_tb", [case(offset, judged) for offset in LOCK_CASES if offset]))
    misreads = 0
    for offset in LOCK_CASES:
        log = logs[f"offset{offset:+d}"]
        if isinstance(log, BenchError):
            raise log
        if END not in log:
            raise BenchError(f"the lock sampler run at {offset:+d} ps stopped early")
        measured = offsets.checked(offset * 1e-12, offsets.input_offset(log))
        clean, stable, full = (round(printed(log, name)) for name in ("clean", "stable", "full"))
        wrong, text = verdict(offset, measured, clean, stable, full)
        misreads += wrong
        print(text, file=sys.stderr)
    print(f"lock_cases = {len(LOCK_CASES)}")
    print(f"lock_misreads = {misreads}")
    print(f"skew_ps = {judged * 1e12:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad lock sampler verdicts"))
    run_main(lock_sampler_command, parser.parse_args())

if __name__ == "__main__":
    main()
