#------------------------------------------------------------------------------
# measure.py  Edge, phase-error, lock and power extraction
#------------------------------------------------------------------------------
"""Measurements on waveforms that ngspice writes with wrdata."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled, or holds no event that the measure needs."""


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def read_wrdata(path, names):
    """{name: column} of a wrdata file written with wr_singlescale and wr_vecnames.

    The header must name time and then exactly the vectors asked for, in order,
    and every row must hold one finite number for each.
    """
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} lines, too few for a waveform")
    header = [word.lower() for word in rows[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise MeasureError(f"{path}: header {' '.join(rows[0])} is not {' '.join(wanted)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(wanted) or not all(_is_number(word) for word in row):
            raise MeasureError(f"{path}: line {number} is not {len(wanted)} numbers")
    table = np.array(rows[1:], dtype=float)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return dict(zip(["time"] + list(names), table.T))


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


#------------------------------------------------------------------------------
# Edges
#------------------------------------------------------------------------------

def rising_edges(time, value, level=0.0, after=0.0):
    """Times where value crosses level upward, interpolated linearly."""
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value differ in length, or hold fewer than two points")
    below, above = value[:-1] < 0, value[1:] >= 0
    index = np.nonzero(below & above)[0]
    share = -value[index] / (value[index + 1] - value[index])
    edges = time[index] + share * (time[index + 1] - time[index])
    return edges[edges > after]


#------------------------------------------------------------------------------
# Phase error
#------------------------------------------------------------------------------

def phase_errors(reference, feedback, period):
    """For each reference edge, the feedback edge within half a period, as fb - ref.

    A reference edge with no feedback edge within half a period gives nan, so a
    missing or slipped cycle shows up rather than being paired with a far edge.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    errors = np.full(len(reference), np.nan)
    if len(feedback) == 0:
        return errors
    for index, edge in enumerate(reference):
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            errors[index] = nearest - edge
    return errors


def count_between(edges, start, stop):
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def lock_verdict(reference, feedback, oscillator, ratio, period, cycles=32, window=20e-12):
    """(locked, detail) over the last cycles reference edges.

    Locked needs every one of those edges to have its feedback edge within
    +-window, one feedback edge for each reference edge, and exactly ratio
    oscillator edges in each feedback period.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if len(reference) < cycles + 1:
        raise MeasureError(f"only {len(reference)} reference edges, fewer than {cycles + 1}")
    errors = phase_errors(reference[-cycles:], feedback, period)
    inside = bool(np.all(np.abs(errors) <= window))
    # every feedback edge within half a period of the cycles + 1 reference edges that bound the window
    start, stop = reference[-cycles - 1] - period / 2, reference[-1] + period / 2
    chosen = feedback[(feedback > start) & (feedback <= stop)]
    counts = [count_between(oscillator, chosen[k], chosen[k + 1]) for k in range(len(chosen) - 1)]
    count_ok = len(chosen) == cycles + 1 and all(count == ratio for count in counts)
    detail = {
        "worst_error": float(np.nanmax(np.abs(errors))) if np.any(np.isfinite(errors)) else math.nan,
        "fb_pulses": len(chosen),
        "counts": counts,
        "inside": inside,
        "count_ok": count_ok,
    }
    return int(inside and count_ok), detail


#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------

def average_power(time, current, volts, start, stop):
    """Mean power drawn over [start, stop] from a supply of volts, by the trapezoid rule.

    current is the branch current of the supply source, which ngspice gives as
    negative while the source delivers power, so the sign is turned here.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return -volts * charge / (stop - start)
