#!/usr/bin/env python3
#------------------------------------------------------------------------------
# lock_sampler.py  Lock sampler verdicts for leads and lags
#------------------------------------------------------------------------------
"""Usage:
    lock_sampler.py [--corner tt] [--out DIR]
"""

import argparse
import sys

from deckrun import (BenchError, corner_settings, printed, folder_of, Runner, run_cases, corner_arguments,
                     run_main, cpu_minutes)

#------------------------------------------------------------------------------
# Lock sampler
#------------------------------------------------------------------------------

LOCK_CASES  = [-1000, -100, -20, 0, 20, 100, 1000]   # fb minus ref, ps


def lock_sampler_command(args):
    """lock_clean for equal leads and lags: clean at 20 ps and less, unclean at 100 ps and more."""
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "lock_sampler", corner), settings)
    cases = [(f"offset{offset:+d}", {"offset": f"{offset}e-12"}, "") for offset in LOCK_CASES]
    logs = run_cases(runner, "lock_sampler_tb", cases)
    misreads = 0
    for offset in LOCK_CASES:
        log = logs[f"offset{offset:+d}"]
        if isinstance(log, BenchError):
            raise log
        clean, stable, full = (round(printed(log, name)) for name in ("clean", "stable", "full"))
        expected = 1 if abs(offset) <= 20 else 0
        wrong = clean != expected or not stable or not full
        misreads += wrong
        print(f"offset {offset:+5d} ps: lock_clean {clean} stable {stable} full {full}{'  MISREAD' if wrong else ''}",
              file=sys.stderr)
    print(f"lock_cases = {len(LOCK_CASES)}")
    print(f"lock_misreads = {misreads}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad lock sampler verdicts"))
    run_main(lock_sampler_command, parser.parse_args())

if __name__ == "__main__":
    main()
