#!/usr/bin/env python3
#------------------------------------------------------------------------------
# spur.py  Reference spur of the detector, pump and filter
#------------------------------------------------------------------------------
"""Usage:
    spur.py [--corner tt] [--out DIR]
"""

import argparse
import math
import re

import numpy as np

import measure
import offsets
from deckrun import (BenchError, Runner, corner_arguments, corner_settings, cpu_minutes, folder_of, run_main,
                     run_ngspice)

REF_HZ         = 250e6
PERIOD         = 1 / REF_HZ
FIRST_EDGE     = 1e-9      # first reference edge of spur_tb
SETTLE         = 2         # cycles before any sum: detector start, then the R1C2 and R3C3 poles
CYCLES         = 2         # whole reference cycles in the charge and Fourier sums
SAMPLES        = 400       # uniform samples per period for the Fourier sum
CODE           = 15        # highest pump current, the largest ripple of the codes (313 against 111 uV at ss)
FIRST_SLOPE    = 50e-6     # charge slope that places the second offset of the search, mid-range of the codes
FIRST_STEP     = 2e-12     # least second offset
TOLERANCE      = 0.1e-12   # search ends when the charge left is worth less than this offset
RUNS           = 6
LIMIT          = 0.9 * PERIOD  # largest fb lag or lead the search tries
SKEW_CYCLES    = 0.2       # ends a skew run at 1.3 ns, after the first edge pair
DRIFT_LIMIT    = 2e-12     # largest distance of the judged cycle's skew from that of the first edges
WAVE           = ["v(vctrl)", "i(xlf:cp_out)"]

#------------------------------------------------------------------------------
# Sums over whole cycles
#------------------------------------------------------------------------------

def check_record(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise measure.MeasureError("time and values differ in length, or hold fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is outside the record "
                                   f"({time[0]:g} to {time[-1]:g} s)")
    return time, values


def whole_periods(start, stop, hertz):
    periods = (stop - start) * hertz
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise measure.MeasureError(f"the window holds {periods:.6g} periods, not a whole number")
    return int(round(periods))


def fourier_component(time, values, hertz, start, stop):
    """Amplitude of the component at hertz over [start, stop], a whole number of its periods.

    The record is sampled uniformly and its straight drift, the slope of the
    period means, is taken off before the Fourier sum, so that a slow move of
    the filter does not leak into it. Every harmonic of hertz falls out of the
    sum over whole periods.
    """
    time, values = check_record(time, values, start, stop)
    periods = whole_periods(start, stop, hertz)
    if periods < 2:
        raise measure.MeasureError("the drift needs a window of two periods or more")
    grid = start + (np.arange(periods * SAMPLES) + 0.5) / (SAMPLES * hertz)
    sampled = np.interp(grid, time, values)

    # drift from the period means
    means = sampled.reshape(periods, SAMPLES).mean(axis=1)
    centres = start + (np.arange(periods) + 0.5) / hertz
    slope = np.polyfit(centres, means, 1)[0]
    sampled = sampled - slope * (grid - start)

    angle = 2 * math.pi * hertz * (grid - start)
    cosine = 2 * np.mean(sampled * np.cos(angle))
    sine = 2 * np.mean(sampled * np.sin(angle))
    return float(math.hypot(cosine, sine))


def charge_per_cycle(time, current, start, stop, hertz):
    """Net charge of one cycle, the trapezoid integral of current over whole cycles."""
    time, current = check_record(time, current, start, stop)
    periods = whole_periods(start, stop, hertz)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / periods)


def spur_dbc(kvco, amplitude, ref_hz=REF_HZ):
    """Sideband of a sine of amplitude V on vctrl, for a gain kvco in Hz/V: 20 log10(kvco V / (2 fref))."""
    if not (kvco > 0 and amplitude > 0 and ref_hz > 0):
        raise measure.MeasureError(f"spur of gain {kvco:g} Hz/V and ripple {amplitude:g} V is undefined")
    return 20 * math.log10(kvco * amplitude / (2 * ref_hz))


#------------------------------------------------------------------------------
# Static offset
#------------------------------------------------------------------------------

def find_offset(charge_at, guess=FIRST_SLOPE, step=FIRST_STEP, tolerance=TOLERANCE, runs=RUNS, limit=LIMIT):
    """(offset, charge, slope, result) at which charge_at(offset) is zero.

    charge_at returns (charge per cycle, result). The search starts from offset
    0 and then the offset that a slope of guess would need, at least step away.
    It takes secant steps, kept within +-limit, until two offsets bracket the
    zero, and then regula falsi steps inside the bracket (Illinois variant).
    slope is that of the first two offsets. A lag of fb must add charge, so a
    slope or bracket that falls stops the search, as does a charge left above
    slope * tolerance after runs.
    """
    points = []

    def measured(offset):
        charge, result = charge_at(offset)
        if not math.isfinite(charge):
            raise measure.MeasureError(f"the charge at offset {offset * 1e12:.3f} ps is not a number")
        points.append((offset, charge, result))
        return offset, charge

    def clipped(offset):
        return max(-limit, min(limit, offset))

    first = measured(0.0)
    second = -first[1] / guess
    if abs(second) < step:
        second = math.copysign(step, second)
    latest = [first, measured(clipped(second))]
    slope = (latest[1][1] - first[1]) / latest[1][0]
    if not slope > 0:
        raise measure.MeasureError(f"the charge falls or stays as fb lags more (slope {slope:.3g} A)")
    below = above = None
    weight = {-1: 1.0, 1: 1.0}
    kept = 0
    while True:
        for offset, charge in latest:
            if charge < 0 and (below is None or offset > below[0]):
                below = (offset, charge)
            if charge > 0 and (above is None or offset < above[0]):
                above = (offset, charge)
        bracket = below is not None and above is not None
        if bracket and not below[0] < above[0]:
            raise measure.MeasureError(f"the charge falls as fb lags from {above[0] * 1e12:.3f} "
                                       f"to {below[0] * 1e12:.3f} ps")
        best = min(points, key=lambda point: abs(point[1]))
        if abs(best[1]) <= slope * tolerance and len(points) > 2:
            return best[0], best[1], slope, best[2]
        if len(points) >= runs:
            raise measure.MeasureError(f"the static offset search left {abs(best[1]) * 1e18:.3g} aC "
                                       f"after {runs} runs")
        if bracket:
            # Illinois: the end that stays twice counts half, so that it cannot stall the bracket
            low, high = below[1] * weight[-1], above[1] * weight[1]
            found = measured((below[0] * high - above[0] * low) / (high - low))
            side = -1 if found[1] < 0 else 1
            weight[side] = 1.0
            if side == kept:
                weight[-side] /= 2
            kept = side
            latest = [found]
        else:
            (before, charge_before), (last, charge_last) = latest[-2:]
            offset = last - charge_last * (last - before) / (charge_last - charge_before)
            if abs(offset) > limit and abs(last) >= limit:
                raise measure.MeasureError(f"no zero of the charge within {limit * 1e12:.0f} ps of offset")
            latest = [latest[-1], measured(clipped(offset))]


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def window():
    """Start and stop of the sums, a quarter period before a reference edge, where the detector is quiet."""
    start = FIRST_EDGE + SETTLE * PERIOD - PERIOD / 4
    return start, start + CYCLES * PERIOD


def spur_params(offset, vctrl):
    return {"offset": f"{offset:.6g}", "period": f"{PERIOD:.6g}", "cycles": SETTLE + CYCLES, "code": CODE,
            "vstart": f"{vctrl:.6g}", "edge": f"{FIRST_EDGE + SETTLE * PERIOD:.6g}"}


def spur_skew(runner, vctrl):
    """fb minus ref at the detector inputs with the sources in phase, at the first edges."""
    return offsets.skew(runner, "spur_tb", dict(spur_params(0.0, vctrl), cycles=SKEW_CYCLES),
                        expect_end="spur run finished")


def with_pump(text, cell):
    """The spur_tb deck text with Xpump instantiating cell in place of charge_pump."""
    text, count = re.subn(r"(?im)^(xpump\s.*\s)charge_pump(\s*)$", rf"\g<1>{cell}\g<2>", text)
    if count != 1:
        raise BenchError(f"spur_tb holds {count} Xpump lines of charge_pump, not one")
    return text


def spur_run(runner, offset, vctrl, pump=None):
    """(charge per cycle, ripple amplitude at fref, offset at the detector inputs) of one spur_tb run.

    The offset is read at the first ref edge of the sums. pump is (cell, netlist
    text) of a stand-in for charge_pump, such as an offset copy.
    """
    folder, text = runner.deck("spur_tb", spur_params(offset, vctrl), pump[1] if pump else "")
    if pump:
        text = with_pump(text, pump[0])
    log = run_ngspice(folder, "spur_tb", text, expect_end="spur run finished")
    wave = measure.read_wrdata(folder / "spur_wave", WAVE)
    start, stop = window()
    charge = charge_per_cycle(wave["time"], wave["i(xlf:cp_out)"], start, stop, REF_HZ)
    ripple = fourier_component(wave["time"], wave["v(vctrl)"], REF_HZ, start, stop)
    return charge, ripple, offsets.input_offset(log)


def static_offset(runner, vctrl, pump=None, runs=RUNS):
    """Figures of the fb offset at the detector inputs that leaves no net charge, pump as in spur_run."""
    # fb offset at the detector inputs for zero net charge. The search runs on
    # aims placed by the skew of the first edges, and the judged cycle sits a
    # few tenths of a ps from those, by the same amount in every run.
    skew = spur_skew(runner, vctrl)
    zero = {}

    def charge_at(aim):
        charge, ripple, found = spur_run(runner, offsets.source_offset(aim, skew), vctrl, pump)
        if not zero:
            zero.update(charge=charge, offset=found, drift=offsets.checked(aim, found, DRIFT_LIMIT, 0.0) - aim)
        offsets.checked(aim + zero["drift"], found)
        return charge, (ripple, found)

    _, charge, slope, (ripple, offset) = find_offset(charge_at, runs=runs)
    return {"offset": offset, "charge": charge, "slope": slope, "ripple": ripple, "skew": skew,
            "zero_charge": zero["charge"], "zero_offset": zero["offset"]}


def spur_command(args):
    # imported here so that the sums above can be tested without the ring bench
    import ring

    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "spur", corner), settings)

    gain = ring.highest_gain(runner)
    kvco, band, vctrl = gain["gain"], gain["band"], gain["vctrl"]
    if not (kvco > 0 and 0 < vctrl < settings["vdd"]):
        raise BenchError(f"the ring gave a gain of {kvco:g} Hz/V at {vctrl:g} V")

    found = static_offset(runner, vctrl)
    offset, slope, zero_charge = found["offset"], found["slope"], found["zero_charge"]
    print(f"static_offset_ps = {offset * 1e12:.4g}")
    print(f"# fb is placed {offset * 1e12:.3g} ps after ref, so that the pump ({slope * 1e6:.4g} uA of charge "
          f"slope) takes back the {zero_charge * 1e15:.4g} fC that a cycle at zero offset leaves in the "
          f"filter from up/down mismatch over the reset overlap, switch charge and leakage")
    print(f"zero_offset_charge_fc = {zero_charge * 1e15:.4g}")
    print(f"zero_offset_ps = {found['zero_offset'] * 1e12:.4g}")
    print(f"skew_ps = {found['skew'] * 1e12:.4g}")
    print(f"charge_slope_ua = {slope * 1e6:.4g}")
    print(f"residual_charge_fc = {found['charge'] * 1e15:.4g}")
    print(f"ripple_v = {found['ripple']:.4g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4g}")
    print(f"spur_band = {band}")
    print(f"spur_vctrl = {vctrl:.4g}")
    print(f"spur_code = {CODE}")
    print(f"spur_dbc = {spur_dbc(kvco, found['ripple']):.4g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad reference spur"))
    run_main(spur_command, parser.parse_args())

if __name__ == "__main__":
    main()
