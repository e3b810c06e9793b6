#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pfd.py  Detector reset pulse and dead zone
#------------------------------------------------------------------------------
"""Usage:
    pfd.py [--corner tt] [--out DIR]
"""

import argparse

import held
import offsets
from deckrun import (BenchError, corner_settings, printed, folder_of, Runner, run_cases, corner_arguments,
                     run_main, cpu_minutes)

#------------------------------------------------------------------------------
# Detector reset and gain through zero
#------------------------------------------------------------------------------

PFD_OFFSETS    = [-5e-12, 0.0, 5e-12]
ZERO_TOLERANCE = 0.25e-12   # the zero run must land this close to zero at the detector inputs
END            = "pfd run finished"
SKEW_LENGTH    = {"cycle": 0.075}   # ends a skew run at 1.3 ns, after the first edge pair


def case(aim, skew):
    return f"offset{aim * 1e12:+.0f}", {"offset": f"{offsets.source_offset(aim, skew):.6g}"}, ""


def slope_through_zero(points):
    """Charge slope (C/s) between the earliest and latest of {offset: charge}, which must straddle zero."""
    early, late = min(points), max(points)
    if not early < 0 < late:
        raise BenchError(f"the offsets {early * 1e12:.3f} and {late * 1e12:.3f} ps do not straddle zero")
    return (points[late] - points[early]) / (late - early)


def pfd_command(args):
    """Reset width at zero offset, and the charge slope through zero against the pump current."""
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "pfd", corner), settings)

    # The skew run reads the first edges, whose skew differs from the judged
    # cycle's by some tenths of a ps, so the ends run first and place the zero.
    skew = offsets.skew(runner, "pfd_tb", SKEW_LENGTH, END)
    ends = [PFD_OFFSETS[0], PFD_OFFSETS[-1]]
    logs = run_cases(runner, "pfd_tb", [case(aim, skew) for aim in ends])
    for log in logs.values():
        if isinstance(log, BenchError):
            raise log
    measured = {aim: offsets.checked(aim, offsets.input_offset(logs[case(aim, skew)[0]])) for aim in ends}
    judged = sum(offsets.judged_skew(skew, aim, found) for aim, found in measured.items()) / len(measured)
    _, params, _ = case(0.0, judged)
    zero = runner.run("pfd_tb", params, expect_end=END)
    zero_offset = offsets.checked(0.0, offsets.input_offset(zero), ZERO_TOLERANCE, 0.0)

    charge = {measured[aim]: printed(logs[case(aim, skew)[0]], "charge_fc") * 1e-15 for aim in ends}
    pump = runner.run("pump_tb", {"vout": f"{settings['vdd'] / 2:.6f}", "trim": 8}, held.cell())
    current = (printed(pump, "icp_up_ua_t8") + printed(pump, "icp_dn_ua_t8")) / 2 * 1e-6
    slope = slope_through_zero(charge)
    print(f"reset_ps = {printed(zero, 'reset_ps'):.4g}")
    print(f"up_ps = {printed(zero, 'up_ps'):.4g}")
    print(f"dn_ps = {printed(zero, 'dn_ps'):.4g}")
    print(f"charge_zero_fc = {printed(zero, 'charge_fc'):.4g}")
    print(f"icp_ua = {current * 1e6:.4g}")
    print(f"slope_ratio = {slope / current:.4g}")
    print(f"skew_ps = {judged * 1e12:.4g}")
    print(f"zero_offset_ps = {zero_offset * 1e12:.4g}")
    print(f"early_offset_ps = {measured[ends[0]] * 1e12:.4g}")
    print(f"late_offset_ps = {measured[ends[1]] * 1e12:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad detector reset and dead zone"))
    run_main(pfd_command, parser.parse_args())

if __name__ == "__main__":
    main()
