#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pfd.py  Detector reset pulse and dead zone
#------------------------------------------------------------------------------
"""Usage:
    pfd.py [--corner tt] [--out DIR]
"""

import argparse

from deckrun import (BenchError, corner_settings, printed, folder_of, Runner, run_cases, corner_arguments,
                     run_main, cpu_minutes)

#------------------------------------------------------------------------------
# Detector reset and gain through zero
#------------------------------------------------------------------------------

PFD_OFFSETS = [-5e-12, 0.0, 5e-12]


def pfd_command(args):
    """Reset width at zero offset, and the charge slope through zero against the pump current."""
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "pfd", corner), settings)
    cases = [(f"offset{offset * 1e12:+.0f}", {"offset": f"{offset:.4g}"}, "") for offset in PFD_OFFSETS]
    logs = run_cases(runner, "pfd_tb", cases)
    for label, log in logs.items():
        if isinstance(log, BenchError):
            raise log
    charge = {offset: printed(logs[f"offset{offset * 1e12:+.0f}"], "charge_fc") for offset in PFD_OFFSETS}
    zero = logs["offset+0"]
    pump = runner.run("pump_tb", {"vout": f"{settings['vdd'] / 2:.6f}", "trim": 8})
    current = (printed(pump, "icp_up_ua_t8") + printed(pump, "icp_dn_ua_t8")) / 2
    slope = (charge[PFD_OFFSETS[-1]] - charge[PFD_OFFSETS[0]]) / ((PFD_OFFSETS[-1] - PFD_OFFSETS[0]) * 1e12)
    print(f"reset_ps = {printed(zero, 'reset_ps'):.4g}")
    print(f"up_ps = {printed(zero, 'up_ps'):.4g}")
    print(f"dn_ps = {printed(zero, 'dn_ps'):.4g}")
    print(f"charge_zero_fc = {charge[0.0]:.4g}")
    print(f"icp_ua = {current:.4g}")
    print(f"slope_ratio = {slope / (current * 1e-3):.4g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad detector reset and dead zone"))
    run_main(pfd_command, parser.parse_args())

if __name__ == "__main__":
    main()
