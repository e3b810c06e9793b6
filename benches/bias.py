#!/usr/bin/env python3
#------------------------------------------------------------------------------
# bias.py  Pump reference times R1 over temperature
#------------------------------------------------------------------------------
"""Usage:
    bias.py [--corner tt] [--out DIR]
"""

import argparse
import re

from deckrun import (BenchError, Runner, corner_arguments, corner_settings, cpu_minutes, folder_of, printed,
                     run_main)

TEMPS = [0, 15, 30, 45, 60, 75, 90, 105]

#------------------------------------------------------------------------------
# Drift of icp_ref times R1
#------------------------------------------------------------------------------

def temperature_values(log, name, temps=TEMPS):
    """{temp: value} of 'NAME_tTEMP = value' lines; every temperature must be printed, and no other."""
    found = {int(temp) for temp in re.findall(rf"(?im)^\s*{re.escape(name)}_t(\d+)\s*=", log)}
    if found != set(temps):
        raise BenchError(f"{name} was printed at {sorted(found)} C, not at {sorted(temps)} C")
    return {temp: printed(log, f"{name}_t{temp}") for temp in temps}


def drift(reference, values):
    """(largest deviation in % from reference, its temperature) over {temp: value}."""
    if not values:
        raise BenchError("no temperature to judge the drift at")
    if reference <= 0 or any(value <= 0 for value in values.values()):
        raise BenchError("icp_ref times R1 is not positive at every temperature")
    worst = max(values, key=lambda temp: abs(values[temp] / reference - 1))
    return 100 * abs(values[worst] / reference - 1), worst


def bias_command(args):
    """icp_ref times R1 from 0 to 105 C against its value at the corner's own temperature."""
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "bias", corner), settings)
    log = runner.run("bias_tb", {"startup": 0}, expect_end="bias run finished")
    reference = printed(log, "icpr_v")
    values = temperature_values(log, "icpr_v")
    deviation, worst = drift(reference, values)
    print(f"icp_ref_ua = {printed(log, 'icp_ref_ua'):.4g}")
    print(f"icpr_v = {reference:.5g}")
    print(f"icpr_v_0c = {values[0]:.5g}")
    print(f"icpr_v_105c = {values[105]:.5g}")
    print(f"icpr_drift_pct = {deviation:.3f}")
    print(f"icpr_drift_temp = {worst:d}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad icp_ref times R1 over temperature"))
    run_main(bias_command, parser.parse_args())

if __name__ == "__main__":
    main()
