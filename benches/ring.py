#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ring.py  Ring bands, reach, gain, pushing and drift hold
#------------------------------------------------------------------------------
"""Usage:
    ring.py [--corner tt] [--out DIR]
    ring.py --full [--corner tt] [--out DIR]
    ring.py --report SWEEP.json ... > doc/ring_sweep.txt
"""

import argparse
import json
import math
import numbers
import pathlib
import re
import sys

import numpy as np

import blocks
from deckrun import (CORNERS, ROOT, BenchError, Runner, bench_body, cell_lines, corner_arguments, corner_settings,
                     cpu_minutes, folder_of, header_text, printed, run_main, run_ngspice)

TARGETS      = [ratio * blocks.REF_HZ for ratio in blocks.RATIOS]
EDGE         = blocks.WINDOW_EDGE
SUPPLIES     = (0.665, 0.735)
DRIFT_ENDS   = ({"vdd": 0.735, "temp": 0}, {"vdd": 0.665, "temp": 105})
SEARCH_ENDS  = tuple({"vdd": supply, "temp": temp} for supply in SUPPLIES for temp in (0, 105))
END_TARGETS  = (min(TARGETS), max(TARGETS))
SEARCH_RTL   = ROOT / "rtl" / "band_search.sv"
WINDOW_REFS  = 64          # reference cycles of a search window
COUNT_ERROR  = 1 / 64
TUNE_ERROR   = 0.002
TUNE_STEP    = 0.015       # V, spacing of the vctrl trials around the first estimate
BANDS        = list(range(32))
FULL_POINTS  = 9
# The local gain is the slope between neighbouring points, which assumes no
# shape for the curve. On the sweeps of doc/ring_sweep.txt five points read the
# steepest gain at most 1.5% low (0.13 dB of spur), and four points 2.6% low.
GAIN_POINTS  = 5
SPAN_ERROR   = 1e-6        # V, rounding allowed on the window ends
NOMINAL_WIRE = 1.5e-16     # F, the design's estimated wire load on every net

# Band law, used only to size the measuring windows and the first band guess
BAND0_HZ     = 2.1e9       # band 0 at the hold level, tt
BAND31_HZ    = 5.5e9
SPEED        = {"tt": 1.0, "ss": 0.72, "ff": 1.42}
PERIODS      = 1.25        # one whole period of some stage, plus the wait for its first crossing
SURE         = 0.85        # the lowest frequency a step can show, as a share of its estimate
STEEPEST     = 0.7         # 1/V, the largest gain against f, for the estimate below the hold level
HOLD_GUESS   = 0.33        # V, the hold level assumed by the estimate

# KLU moves the frequencies by about 1 ppm, and by up to 0.05% on band 31 at
# ff, which runs at near 23 steps a cycle. The direct operating point never
# converges on the ring deck, and noopiter goes straight to gmin stepping.
SOLVER       = ".option method=trap klu noopiter"

#------------------------------------------------------------------------------
# Figures from band curves
#------------------------------------------------------------------------------

def check_curve(name, values):
    if not values:
        raise BenchError(f"{name} holds no band")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} of band {key} is {value!r}, not a frequency")


def frequency_range(low, high):
    """(fmin, its band, fmax, its band) over the bands' window ends."""
    check_curve("the window bottom", low)
    check_curve("the window top", high)
    slow = min(low, key=low.get)
    fast = max(high, key=high.get)
    return low[slow], slow, high[fast], fast


def overlap(low, high):
    """(least overlap in %, lower band of that pair) over adjacent bands."""
    check_curve("the window bottom", low)
    check_curve("the window top", high)
    if set(low) != set(high) or len(low) < 2:
        raise BenchError("the band overlap needs both window ends of two or more bands")
    worst = None
    bands = sorted(low)
    for band, upper in zip(bands[:-1], bands[1:]):
        if upper != band + 1:
            raise BenchError(f"band {band + 1} is missing from the overlap")
        wider = max(high[band] - low[band], high[upper] - low[upper])
        if wider <= 0:
            raise BenchError(f"band {band} or {upper} does not rise with vctrl")
        share = 100 * (high[band] - low[upper]) / wider
        if worst is None or share < worst[0]:
            worst = (share, band)
    return worst


def reach(low, hold, high):
    """(least reach in %, band, side) about each band's frequency at the hold level; side is -1 or +1."""
    for name, values in (("the window bottom", low), ("the hold level", hold), ("the window top", high)):
        check_curve(name, values)
    if not set(low) == set(hold) == set(high):
        raise BenchError("the reach needs the window ends and the hold level of the same bands")
    worst = None
    for band in sorted(hold):
        for side, share in ((-1, 1 - low[band] / hold[band]), (1, high[band] / hold[band] - 1)):
            if worst is None or share * 100 < worst[0]:
                worst = (share * 100, band, side)
    return worst


def gain_spread(curves):
    """(worst deviation in %, band, vctrl at that segment's middle) of the local gain from the band's mean.

    curves maps a band to (volts, hertz) at rising vctrl over the whole window.
    """
    worst = None
    for band, (volts, hertz) in sorted(curves.items()):
        blocks.curve_gain(volts, hertz)
        volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
        if len(volts) < 3:
            raise BenchError(f"band {band} has {len(volts)} points, too few for a gain spread")
        mean = (hertz[-1] - hertz[0]) / (volts[-1] - volts[0])
        if mean <= 0:
            raise BenchError(f"band {band} does not rise with vctrl")
        deviation = 100 * np.abs(np.diff(hertz) / np.diff(volts) / mean - 1)
        index = int(np.argmax(deviation))
        if worst is None or deviation[index] > worst[0]:
            worst = (float(deviation[index]), band, float((volts[index] + volts[index + 1]) / 2))
    if worst is None:
        raise BenchError("no band curve for the gain spread")
    return worst


def band_gains(found, window, bands=BANDS):
    """{band: {"gain", "band", "vctrl"}} of each band's steepest segment between neighbouring points.

    found maps (band, vctrl) to Hz. Every band must hold the same vctrl
    points, and these must run from one window end to the other. vctrl is the
    segment's middle.
    """
    low, high = window
    curves = {}
    for key, hertz in found.items():
        if not (isinstance(key, tuple) and len(key) == 2):
            raise BenchError(f"{key!r} is not a (band, vctrl) point")
        band, volts = key
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or band not in bands:
            raise BenchError(f"{band!r} is not a band number")
        if isinstance(volts, bool) or not isinstance(volts, numbers.Real) or \
                not low - SPAN_ERROR <= volts <= high + SPAN_ERROR:
            raise BenchError(f"vctrl {volts!r} of band {band} lies outside the window {low:g} to {high:g} V")
        curves.setdefault(int(band), {})[float(volts)] = hertz
    missing = sorted(set(bands) - set(curves))
    if missing:
        raise BenchError(f"bands {missing} have no curve for the highest gain")
    points = sorted(set().union(*curves.values()))
    if len(points) < 3 or points[0] > low + SPAN_ERROR or points[-1] < high - SPAN_ERROR:
        raise BenchError(f"the gain points {points} are fewer than three or do not span the window "
                         f"{low:g} to {high:g} V")

    steepest = {}
    for band, curve in curves.items():
        if sorted(curve) != points:
            raise BenchError(f"band {band} is measured at {sorted(curve)} V, not at {points} V")
        for volts in points:
            value = curve[volts]
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value <= 0:
                raise BenchError(f"band {band} at {volts:.4f} V reads {value!r}, not a frequency")
        hertz = [curve[volts] for volts in points]
        slopes = np.diff(hertz) / np.diff(points)
        if np.any(slopes <= 0):
            raise BenchError(f"band {band} does not rise with vctrl over the whole window")
        index = int(np.argmax(slopes))
        steepest[band] = {"gain": float(slopes[index]), "band": band,
                          "vctrl": (points[index] + points[index + 1]) / 2}
    return steepest


def steepest_segment(found, window, bands=BANDS):
    """{"gain", "band", "vctrl"} of the steepest segment of any band, from a table as band_gains takes it."""
    return max(band_gains(found, window, bands).values(), key=lambda segment: segment["gain"])


def pushing(lower, upper, nominal):
    """(largest frequency change in % of the nominal one, band) from the lower to the upper supply."""
    for name, values in (("the lower supply", lower), ("the upper supply", upper), ("the nominal supply", nominal)):
        check_curve(name, values)
    if set(lower) != set(upper) or not set(lower) <= set(nominal):
        raise BenchError("pushing needs both supplies and the nominal one of the same bands")
    worst = None
    for band in sorted(lower):
        change = 100 * (upper[band] - lower[band]) / nominal[band]
        if worst is None or abs(change) > abs(worst[0]):
            worst = (change, band)
    return worst


def search_errors(hold, band):
    """(error down, error up) of a search that ends on band: half the step to each neighbour plus one count."""
    below = hold[band] - hold[band - 1] if band - 1 in hold else None
    above = hold[band + 1] - hold[band] if band + 1 in hold else None
    if below is None and above is None:
        raise BenchError(f"band {band} has no measured neighbour for its search error")
    below = above if below is None else below
    above = below if above is None else above
    if below <= 0 or above <= 0:
        raise BenchError(f"the bands next to band {band} do not step upward")
    return below / (2 * hold[band]) + COUNT_ERROR, above / (2 * hold[band]) + COUNT_ERROR


def chosen_bands(hold, targets=TARGETS):
    """The band whose frequency at the hold level lies nearest each target."""
    check_curve("the search hold level", hold)
    return sorted({min(hold, key=lambda band: abs(hold[band] - target)) for target in targets})


def drift_margin(search_hold, held_low, held_high, bands):
    """(least margin in %, band, side) of bands searched at one extreme and held at the other.

    The target lies the worst search error below (side -1) or above (+1) the
    band's frequency at the search's hold level, and the held band must reach
    it inside the window.
    """
    for name, values in (("the search hold level", search_hold), ("the held window bottom", held_low),
                         ("the held window top", held_high)):
        check_curve(name, values)
    if not bands:
        raise BenchError("no band for the drift hold")
    worst = None
    for band in bands:
        if band not in held_low or band not in held_high or band not in search_hold:
            raise BenchError(f"band {band} lacks a drift-hold point")
        down, up = search_errors(search_hold, band)
        for side, needed in ((-1, search_hold[band] * (1 - down)), (1, search_hold[band] * (1 + up))):
            margin = 100 * ((needed - held_low[band]) if side < 0 else (held_high[band] - needed)) / needed
            if worst is None or margin < worst[0]:
                worst = (margin, band, side)
    return worst


#------------------------------------------------------------------------------
# Search at the ends of the range
#------------------------------------------------------------------------------

def search_spreads(text=None):
    """(spread, end spread) in counts, from the localparams of rtl/band_search.sv."""
    text = SEARCH_RTL.read_text() if text is None else text
    values = []
    for name in ("SPREAD", "END_SPREAD"):
        found = re.findall(rf"\blocalparam\s+logic\s*\[[^]]*\]\s*{name}\s*=\s*(\d+)'d(\d+)\s*;", text)
        if len(found) != 1:
            raise BenchError(f"band_search.sv gives {name} {len(found)} times, not once as a decimal")
        width, digits = found[0]
        if int(digits) >= 1 << int(width):
            raise BenchError(f"{name} does not fit its {width} bits")
        values.append(int(digits))
    return tuple(values)


def window_count(hertz, target_hz):
    """fb edges in one search window, as a real number, for a ring at hertz and a target of N times the reference."""
    if not (isinstance(hertz, numbers.Real) and math.isfinite(hertz) and hertz > 0):
        raise BenchError(f"{hertz!r} is not a ring frequency")
    return WINDOW_REFS * hertz / target_hz


def nearest_count(hold, target_hz):
    """The band of hold whose count lies nearest 64, the slower band on a tie."""
    return min(hold, key=lambda band: (abs(window_count(hold[band], target_hz) - WINDOW_REFS), band))


def kept_band(hold, target_hz):
    """The band whose count lies nearest 64 at the hold level, the slower band on a tie, as the search keeps it.

    The band must be band 0 or 31, or have both neighbours in hold, so that
    no band left out could lie nearer.
    """
    check_curve("the search hold level", hold)
    band = nearest_count(hold, target_hz)
    missing = [neighbour for neighbour in (band - 1, band + 1) if 0 <= neighbour <= 31 and neighbour not in hold]
    if missing:
        raise BenchError(f"band {band} is nearest {target_hz / 1e9:.4f} GHz, but bands {missing} were not measured")
    return band


def accepted_error(band, count, spreads):
    """Count error that the search accepts on a band: the end spread where the count lies beyond the bank."""
    spread, end_spread = spreads
    beyond = (band == 0 and count > WINDOW_REFS) or (band == 31 and count < WINDOW_REFS)
    return end_spread if beyond else spread


def search_end_margin(holds, spreads, targets=END_TARGETS):
    """(least margin in counts, band, target, condition index, count) of the search at each end target.

    holds lists {band: Hz} at the hold level of each condition. A window reads
    the whole count below or above the real one, as the fb phase falls, so the
    kept band passes at every phase while its real count lies less than the
    accepted error from 64. The margin is that distance less the real one.
    """
    if not holds:
        raise BenchError("no condition for the search at the range ends")
    worst = None
    for index, hold in enumerate(holds):
        for target in targets:
            band = kept_band(hold, target)
            count = window_count(hold[band], target)
            margin = accepted_error(band, count, spreads) - abs(count - WINDOW_REFS)
            if worst is None or margin < worst[0]:
                worst = (margin, band, target, index, count)
    return worst


def end_hold_margin(kept, lows, highs):
    """(least margin in %, band, target, held condition index, side) of end bands over every condition.

    kept lists (band, target) of the search's choices. The target must lie
    inside each band's window at every condition after the search, so lows and
    highs give {band: Hz} at the window ends of each condition.
    """
    if not kept or not lows or len(lows) != len(highs):
        raise BenchError("the end hold needs the kept bands and both window ends of every condition")
    worst = None
    for band, target in sorted(set(kept)):
        for index, (low, high) in enumerate(zip(lows, highs)):
            if band not in low or band not in high:
                raise BenchError(f"band {band} lacks a window end at condition {index}")
            check_curve("the window bottom", {band: low[band]})
            check_curve("the window top", {band: high[band]})
            for side, margin in ((-1, 100 * (target - low[band]) / target), (1, 100 * (high[band] - target) / target)):
                if worst is None or margin < worst[0]:
                    worst = (margin, band, target, index, side)
    return worst


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def hold_level(runner, vdd=None, temp=None):
    """vctrl with the pump in hold, V, at the runner's corner or at another supply and temperature."""
    changes = {key: value for key, value in (("vdd", vdd), ("temp", temp)) if value is not None}
    folder, _ = runner.deck("hold_tb", {})
    lines = ["* hold_tb", header_text(runner.settings, changes), *cell_lines(), bench_body("hold_tb")]
    log = run_ngspice(folder, "hold_tb", "\n".join(lines), expect_end="hold run finished")
    volts = printed(log, "hold_v")
    if not 0.05 < volts < dict(runner.settings, **changes)["vdd"] - 0.05:
        raise BenchError(f"the hold level is {volts:.4f} V")
    return volts


def window_ends(settings):
    return EDGE, settings["vdd"] - EDGE


def rc_slowing(settings):
    """The corner's R times C over its process's own where above one, else 1; unset scales are the process's."""
    process = CORNERS.get(settings["process"].lower())
    if not process:
        return 1.0
    own = process["rscale"] * process["cscale"]
    ratio = settings.get("rscale", process["rscale"]) * settings.get("cscale", process["cscale"]) / own
    return ratio if ratio > 1 else 1.0


def estimate_hz(band, settings, speed=None):
    """Band frequency at the hold level from the band law and the corner's process, or a measured speed.

    The process speeds hold each process's own R and C. A corner with more R
    times C than its process is slowed by the ratio, so that its first windows
    still hold a period. Less R times C is left alone, because a window sized
    for a slower ring only runs longer.
    """
    law = BAND0_HZ * (BAND31_HZ / BAND0_HZ) ** (band / 31)
    if speed:
        return law * speed
    return law * SPEED.get(settings["process"].lower(), min(SPEED.values())) / rc_slowing(settings)


def windows_for(settings, known=None, speed=None):
    """Measuring window of each step: PERIODS periods of the lowest frequency the step can show.

    A step without a known frequency is estimated from the band law, falling
    at the steepest gain below the hold level and flat above it.
    """
    def lengths(steps):
        found = []
        for band, volts in steps:
            hertz = (known or {}).get((band, volts))
            if not hertz:
                hertz = estimate_hz(band, settings, speed) * (1 - STEEPEST * max(HOLD_GUESS - volts, 0))
            found.append(PERIODS / (SURE * hertz))
        return found
    return lengths


def group_steps(points):
    """Step lists of (band, vctrl) points, one for each band group.

    Within a group the vctrl order snakes from band to band, so that a band
    change comes without a vctrl step.
    """
    groups = {}
    for band, volts in sorted(set(points)):
        groups.setdefault(band >> 3, {}).setdefault(band, []).append(volts)
    runs = []
    for _, bands in sorted(groups.items()):
        steps = []
        for index, (band, volts) in enumerate(sorted(bands.items())):
            steps += [(band, value) for value in sorted(volts, reverse=index % 2 == 1)]
        runs.append(steps)
    return runs


def measure_sets(runner, sets, swings=None, speed=None):
    """[{(band, vctrl): Hz}] of point sets, each (name, points, changes, known), two runs at a time.

    changes are the supply and temperature of a set, known maps points to a
    frequency seen before, which shortens their windows, and speed scales the
    band law for the others.
    """
    jobs, found = [], [{} for _ in sets]
    for index, (name, points, changes, known) in enumerate(sets):
        settings = dict(runner.settings, **(changes or {}))
        for part, steps in enumerate(group_steps(points)):
            jobs.append((index, f"{name}_{part}", steps, changes, windows_for(settings, known, speed)(steps)))

    def run(job):
        index, name, steps, changes, lengths = job
        hertz, waves = blocks.run_ring_steps(runner, steps, name, lengths, changes=changes, options=SOLVER,
                                             fb_load=False)
        return index, steps, hertz, waves["swings"]
    for index, steps, hertz, swing in blocks.in_parallel(*[lambda job=job: run(job) for job in jobs]):
        found[index].update(zip(steps, hertz))
        if swings is not None:
            swings.extend(swing)
    return found


def measure_points(runner, points, name, changes=None, known=None, swings=None, speed=None):
    """{(band, vctrl): Hz} of (band, vctrl) points, one run for each band group."""
    return measure_sets(runner, [(name, points, changes, known)], swings, speed)[0]


def corner_speed(runner, hold):
    """Speed of this corner against the band law, from band 16 at the hold level.

    The windows of the full band sweep are sized from it, because the band law
    alone would have to allow for the whole process, load and wire spread.
    """
    hertz = measure_points(runner, [(16, hold)], "speed")[(16, hold)]
    return hertz / estimate_hz(16, runner.settings, 1.0)


def sweep(runner, bands, volts, name):
    """{(band, vctrl): Hz} of every band at every vctrl."""
    return measure_points(runner, [(band, value) for band in bands for value in volts], name)


def first_band(target_hz, settings):
    """The band law's band for a target, held to 0 to 31."""
    guess = round(31 * math.log(target_hz / estimate_hz(0, settings)) / math.log(BAND31_HZ / BAND0_HZ))
    return min(max(guess, 0), 31)


def law_bands(ratio):
    """Bands of the band law that a frequency ratio above one spans, at least one."""
    return max(1, math.ceil(31 * math.log(ratio) / math.log(BAND31_HZ / BAND0_HZ)))


def tune(runner, target_hz):
    """(band, vctrl, Hz) of the band whose window holds the target nearest its middle, vctrl within 0.2%."""
    low, high = window_ends(runner.settings)
    guess = first_band(target_hz, runner.settings)
    wanted = {band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31}
    ends = {}
    for _ in range(6):
        found = sweep(runner, sorted(wanted - set(ends)), [low, high], "tune_bands")
        ends.update({band: (found[(band, low)], found[(band, high)]) for band in wanted - set(ends)})
        holding = [band for band, (bottom, top) in ends.items() if bottom <= target_hz <= top]
        if holding:
            best = min(holding, key=lambda band: abs(math.log(target_hz ** 2 / (ends[band][0] * ends[band][1]))))
            wanted = {band for band in (best - 1, best + 1) if 0 <= band <= 31
                      and (band > best) == (target_hz > math.sqrt(ends[best][0] * ends[best][1]))} - set(ends)
            if not wanted:
                break
            continue
        # A corner far from the law's speed can leave the target many bands
        # away, so the next bands are placed by the law's spacing.
        under = [band for band, (_, top) in ends.items() if top < target_hz]
        over = [band for band, (bottom, _) in ends.items() if bottom > target_hz]
        if under and over:
            between = [band for band in range(max(under) + 1, min(over)) if band not in ends]
            if not between:
                raise BenchError(f"no band holds {target_hz / 1e9:.4f} GHz inside the window")
            wanted = {between[0], between[-1]}
        elif under and max(ends) < 31:
            start = min(31, max(ends) + law_bands(target_hz / ends[max(ends)][1]))
            wanted = {start, min(start + 1, 31)} - set(ends)
        elif over and min(ends) > 0:
            start = max(0, min(ends) - law_bands(ends[min(ends)][0] / target_hz))
            wanted = {start, max(start - 1, 0)} - set(ends)
        else:
            raise BenchError(f"no band holds {target_hz / 1e9:.4f} GHz inside the window")
    else:
        raise BenchError(f"the band choice for {target_hz / 1e9:.4f} GHz did not settle")

    # vctrl from the window ends, then three trials around it, then one check
    bottom, top = ends[best]
    centre = low + (high - low) * (target_hz - bottom) / (top - bottom)
    trials = [min(max(centre + step, low), high) for step in (-TUNE_STEP, 0.0, TUNE_STEP)]
    known = {(best, volts): bottom + (top - bottom) * (volts - low) / (high - low) for volts in trials}
    found = measure_points(runner, [(best, volts) for volts in trials], "tune_trials", known=known)
    points = sorted((volts, hertz) for (_, volts), hertz in found.items()) + [(low, bottom), (high, top)]
    for attempt in range(3):
        nearest = min(points, key=lambda point: abs(point[1] / target_hz - 1))
        if abs(nearest[1] / target_hz - 1) <= TUNE_ERROR:
            return best, float(nearest[0]), float(nearest[1])
        points.sort()
        volts, hertz = np.array(points).T
        if not np.all(np.diff(hertz) > 0):
            raise BenchError(f"band {best} does not rise with vctrl near {target_hz / 1e9:.4f} GHz")
        trial = float(np.interp(target_hz, hertz, volts))
        hertz = measure_points(runner, [(best, trial)], f"tune_check{attempt}",
                               known={(best, trial): target_hz})[(best, trial)]
        points.append((trial, hertz))
    raise BenchError(f"band {best} did not come within {TUNE_ERROR:.1%} of {target_hz / 1e9:.4f} GHz")


def highest_gain(runner):
    """{"gain", "band", "vctrl"} of the steepest segment of any band over the window."""
    low, high = window_ends(runner.settings)
    volts = list(np.linspace(low, high, GAIN_POINTS))
    steepest = band_gains(sweep(runner, BANDS, volts, "gain"), (low, high))
    print("steepest segment of each band, GHz/V at V: " + ", ".join(
        f"{band} {segment['gain'] / 1e9:.4g} at {segment['vctrl']:.4f}" for band, segment in sorted(steepest.items())),
        file=sys.stderr)
    return max(steepest.values(), key=lambda segment: segment["gain"])


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def condition_runs(runner, conditions, points, name, known, swings):
    """{index: {(band, vctrl): Hz}} of point lists at several supply and temperature changes."""
    chosen = [index for index in range(len(conditions)) if points[index]]
    found = measure_sets(runner, [(f"{name}{index}", points[index], conditions[index], known[index])
                                  for index in chosen], swings)
    return dict(zip(chosen, found))


def same_condition(changes, vdd, temp):
    return abs(changes["vdd"] - vdd) < 1e-6 and abs(changes["temp"] - temp) < 1e-6


def search_ends(runner, hold, nominal, drift, at_drift):
    """The search at the end targets at each supply and temperature end, and the kept bands' windows at every one.

    nominal holds the corner's own points, with every band at the hold level
    and the window ends, and at_drift the points already measured at each
    drift end. Returns the search margin, the hold margin and, for the log,
    each condition's hold level and kept bands.
    """
    settings = runner.settings
    vdd, temp = settings["vdd"], settings["temp"]
    low = EDGE
    hold_hz = {band: nominal[(band, hold)] for band in BANDS}
    low_hz = {band: nominal[(band, low)] for band in BANDS}
    high_hz = {band: nominal[(band, vdd - EDGE)] for band in BANDS}

    # hold levels and what each condition already has
    levels, seen = [], []
    for changes in SEARCH_ENDS:
        drifted = [index for index, end in enumerate(drift) if same_condition(changes, end["vdd"], end["temp"])]
        if same_condition(changes, vdd, temp):
            levels.append(hold)
            seen.append({(band, changes["vdd"] - EDGE if volts == vdd - EDGE else volts): hertz
                         for (band, volts), hertz in nominal.items()})
        elif drifted:
            levels.append(drift[drifted[0]]["level"])
            seen.append(dict(at_drift[drifted[0]]))
        else:
            levels.append(hold_level(runner, **changes))
            seen.append({})
    guesses = [{(band, level): hold_hz[band] for band in BANDS} | {(band, low): low_hz[band] for band in BANDS}
               | {(band, changes["vdd"] - EDGE): high_hz[band] for band in BANDS}
               for level, changes in zip(levels, SEARCH_ENDS)]

    # bands about each end target at each hold level, widened until the nearest has both neighbours
    first = [kept_band(hold_hz, target) for target in END_TARGETS]
    wanted = [{band for band in BANDS for centre in first if abs(band - centre) <= 2} for _ in SEARCH_ENDS]
    holds = [{} for _ in SEARCH_ENDS]
    for attempt in range(8):
        points = []
        for index, level in enumerate(levels):
            holds[index].update({band: seen[index][(band, level)] for band in wanted[index]
                                 if (band, level) in seen[index]})
            points.append([(band, level) for band in sorted(wanted[index]) if band not in holds[index]])
        if any(points):
            found = condition_runs(runner, list(SEARCH_ENDS), points, f"ends{attempt}_", guesses, None)
            for index, part in found.items():
                seen[index].update(part)
                holds[index].update({band: hertz for (band, _), hertz in part.items()})
        grown = False
        for index, hold_at in enumerate(holds):
            for target in END_TARGETS:
                nearest = nearest_count(hold_at, target)
                for neighbour in (nearest - 1, nearest + 1):
                    if 0 <= neighbour <= 31 and neighbour not in hold_at:
                        wanted[index].add(neighbour)
                        grown = True
        if not grown:
            break
    else:
        raise BenchError("the bands nearest the end targets did not settle")
    kept = [(kept_band(hold_at, target), target) for hold_at in holds for target in END_TARGETS]

    # the kept bands' window ends at every condition
    bands = sorted({band for band, _ in kept})
    points = [[(band, volts) for band in bands for volts in (low, changes["vdd"] - EDGE)
               if (band, volts) not in seen[index]] for index, changes in enumerate(SEARCH_ENDS)]
    if any(points):
        for index, part in condition_runs(runner, list(SEARCH_ENDS), points, "endwin", guesses, None).items():
            seen[index].update(part)
    lows = [{band: seen[index][(band, low)] for band in bands} for index in range(len(SEARCH_ENDS))]
    highs = [{band: seen[index][(band, changes["vdd"] - EDGE)] for band in bands}
             for index, changes in enumerate(SEARCH_ENDS)]

    per = len(END_TARGETS)
    counts = [{band: window_count(holds[index][band], target) for band, target in kept[per * index:per * (index + 1)]}
              for index in range(len(SEARCH_ENDS))]
    return {"search": search_end_margin(holds, search_spreads()), "hold": end_hold_margin(kept, lows, highs),
            "levels": levels, "lows": lows, "highs": highs, "kept": counts}


def wire_study(settings):
    """Whether the run's wire load lies above the nominal one."""
    return settings["cwire"] > NOMINAL_WIRE * 1.001


def ring_figures(runner, every_band=False, sweep_only=False):
    """Every figure of the ring bench at the runner's corner, and the curves behind them.

    sweep_only stops after the band sweep, with the hold level, window ends and selectable bands.
    """
    settings = runner.settings
    vdd, temp = settings["vdd"], settings["temp"]
    low, high = window_ends(settings)
    hold = hold_level(runner)
    swings = []

    # every band at the window ends and the hold level
    ring_v = list(np.linspace(low, high, FULL_POINTS)) if every_band else [low, hold, high]
    speed = corner_speed(runner, hold)
    nominal = measure_points(runner, [(band, value) for band in BANDS for value in ring_v + [hold]], "bands",
                             swings=swings, speed=speed)
    low_hz = {band: nominal[(band, low)] for band in BANDS}
    hold_hz = {band: nominal[(band, hold)] for band in BANDS}
    high_hz = {band: nominal[(band, high)] for band in BANDS}
    selectable = blocks.selectable_bands(low_hz, high_hz, TARGETS)
    if sweep_only:
        return {"hold": hold, "window": [low, high], "nominal": nominal, "low": low_hz, "mid": hold_hz,
                "high": high_hz, "selectable": selectable}
    judged = BANDS if every_band else selectable

    # gain points, supplies and the drift hold levels
    curve_v = ring_v if every_band else blocks.curve_points(low, high, hold)
    drift = [dict(changes, level=hold_level(runner, **changes)) for changes in DRIFT_ENDS]
    conditions = [None] + [{"vdd": supply} for supply in SUPPLIES] + [{"vdd": end["vdd"], "temp": end["temp"]}
                                                                       for end in drift]
    same = [False] + [abs(supply - vdd) < 1e-6 for supply in SUPPLIES] + \
           [abs(end["vdd"] - vdd) < 1e-6 and abs(end["temp"] - temp) < 1e-6 for end in drift]
    points = [[(band, value) for band in judged for value in curve_v if (band, value) not in nominal]]
    points += [[] if same[1 + index] else [(band, hold) for band in judged] for index in range(len(SUPPLIES))]
    drift_v = [[end["level"]] + ([low, end["vdd"] - EDGE] if every_band else []) for end in drift]
    points += [[] if same[3 + index] else [(band, value) for band in judged for value in drift_v[index]]
               for index in range(len(drift))]
    guess = {(band, value): nominal.get((band, value), hold_hz[band]) for band in judged
             for value in curve_v + [low, high] + [end["level"] for end in drift] + [end["vdd"] - EDGE for end in drift]}
    found = condition_runs(runner, conditions, points, "judged", [guess] * len(conditions), swings)
    at_drift = [dict(found.get(3 + index, {})) for index in range(len(drift))]
    nominal.update(found.get(0, {}))
    curves = {band: (curve_v, [nominal[(band, value)] for value in curve_v]) for band in judged}
    supplied = [{band: hold_hz[band] if same[1 + index] else found[1 + index][(band, hold)] for band in judged}
                for index in range(len(SUPPLIES))]

    # drift hold: bands chosen at each extreme, held at the other
    at_end = []
    for index, end in enumerate(drift):
        if same[3 + index]:
            at_end.append({"hold": hold_hz, "low": low_hz, "high": high_hz, "level": hold})
        else:
            at_end.append({"hold": {band: found[3 + index][(band, end["level"])] for band in judged},
                           "low": {}, "high": {}, "level": end["level"]})
    searched = [chosen_bands(at_end[index]["hold"]) for index in range(len(drift))]
    for index, end in enumerate(drift):
        if every_band and not same[3 + index]:
            at_end[index]["low"] = {band: found[3 + index][(band, low)] for band in judged}
            at_end[index]["high"] = {band: found[3 + index][(band, end["vdd"] - EDGE)] for band in judged}
    ends = [[] if same[3 + index] or every_band else
            [(band, value) for band in searched[1 - index] for value in (low, end["vdd"] - EDGE)]
            for index, end in enumerate(drift)]
    found = condition_runs(runner, [None, None, None] + conditions[3:], [[], [], []] + ends, "held",
                           [guess] * len(conditions), swings)
    for index in range(len(drift)):
        at_drift[index].update(found.get(3 + index, {}))
    for index, end in enumerate(drift):
        if ends[index]:
            at_end[index]["low"] = {band: found[3 + index][(band, low)] for band in searched[1 - index]}
            at_end[index]["high"] = {band: found[3 + index][(band, end["vdd"] - EDGE)] for band in searched[1 - index]}
    held = [judged if every_band else searched[index] for index in range(len(drift))]
    margins = [drift_margin(at_end[index]["hold"], at_end[1 - index]["low"], at_end[1 - index]["high"],
                            held[index]) + (index,) for index in range(len(drift))]
    ends = search_ends(runner, hold, nominal, drift, at_drift)

    return {"hold": hold, "window": [low, high], "nominal": nominal, "low": low_hz, "mid": hold_hz, "high": high_hz,
            "selectable": selectable, "curves": curves, "supplied": supplied, "drift": drift, "at_end": at_end,
            "searched": searched, "margins": margins, "ends": ends, "swings": swings}


def ring_command(args):
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "ring", corner), settings)
    # Above the nominal wire load only range and overlap are judged, which the band sweep alone gives
    sweep_only = wire_study(settings) and not args.full
    found = ring_figures(runner, every_band=args.full, sweep_only=sweep_only)
    low, high = found["window"]

    fmin, fmin_band, fmax, fmax_band = frequency_range(found["low"], found["high"])
    share, share_band = overlap(found["low"], found["high"])
    reached, reach_band, reach_side = reach(found["low"], found["mid"], found["high"])
    swept = [
        ("hold_v", found["hold"], ".4f"), ("fmin_ghz", fmin / 1e9, ".4f"), ("fmin_band", fmin_band, "d"),
        ("fmax_ghz", fmax / 1e9, ".4f"), ("fmax_band", fmax_band, "d"),
        ("overlap_pct", share, ".2f"), ("overlap_band", share_band, "d"),
        ("reach_pct", reached, ".2f"), ("reach_band", reach_band, "d"),
        ("reach_vctrl", low if reach_side < 0 else high, ".4f"),
    ]
    if sweep_only:
        print(f"selectable bands {found['selectable']}; wire load {settings['cwire']:.3g} F, band sweep only",
              file=sys.stderr)
        for name, value, form in swept + [("selectable_bands", len(found["selectable"]), "d")]:
            print(f"{name} = {value:{form}}")
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return

    spread, spread_band, spread_v = gain_spread(found["curves"])
    push, push_band = pushing(found["supplied"][0], found["supplied"][1], found["mid"])
    margin, drift_band, drift_side, drift_search = min(found["margins"])
    gains = [gain for band in found["curves"] for gain in blocks.curve_gain(*found["curves"][band])]
    search = found["drift"][drift_search]
    print(f"selectable bands {found['selectable']}, searched at the drift ends {found['searched']}", file=sys.stderr)
    ends = found["ends"]
    for changes, level, kept in zip(SEARCH_ENDS, ends["levels"], ends["kept"]):
        print(f"search at {changes['vdd']} V, {changes['temp']} C: hold level {level:.4f} V, count of the kept band "
              + ", ".join(f"{band} {count:.2f}" for band, count in kept.items()), file=sys.stderr)
    for band in sorted(ends["lows"][0]):
        print(f"window of kept band {band}, GHz: " + ", ".join(
            f"{low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} at {changes['vdd']} V, {changes['temp']} C"
            for changes, low, high in zip(SEARCH_ENDS, ends["lows"], ends["highs"])), file=sys.stderr)
    end_margin, end_band, end_target, end_index, end_count = ends["search"]
    hold_margin, hold_band, hold_target, hold_index, hold_side = ends["hold"]

    figures = swept + [
        ("kvco_spread_pct", spread, ".2f"), ("kvco_band", spread_band, "d"), ("kvco_vctrl", spread_v, ".4f"),
        ("gain_min_hz_per_v", min(gains), ".4g"), ("gain_max_hz_per_v", max(gains), ".4g"),
        ("pushing_pct", abs(push), ".3f"), ("pushing_signed_pct", push, ".3f"), ("pushing_band", push_band, "d"),
        ("pushing_vctrl", found["hold"], ".4f"),
        ("drift_margin_pct", margin, ".2f"), ("drift_band", drift_band, "d"), ("drift_side", drift_side, "d"),
        ("drift_search_vdd", search["vdd"], ".3f"), ("drift_search_temp", search["temp"], ".0f"),
        ("drift_search_vctrl", search["level"], ".4f"),
        ("end_search_margin", end_margin, ".2f"), ("end_search_band", end_band, "d"),
        ("end_search_ratio", round(end_target / blocks.REF_HZ), "d"),
        ("end_search_vdd", SEARCH_ENDS[end_index]["vdd"], ".3f"),
        ("end_search_temp", SEARCH_ENDS[end_index]["temp"], ".0f"),
        ("end_search_count", end_count, ".2f"),
        ("end_hold_margin_pct", hold_margin, ".2f"), ("end_hold_band", hold_band, "d"),
        ("end_hold_ratio", round(hold_target / blocks.REF_HZ), "d"),
        ("end_hold_vdd", SEARCH_ENDS[hold_index]["vdd"], ".3f"),
        ("end_hold_temp", SEARCH_ENDS[hold_index]["temp"], ".0f"),
        ("end_hold_side", hold_side, "d"),
        ("swing_min_v", min(found["swings"]), ".4f"), ("swing_max_v", max(found["swings"]), ".4f"),
        ("selectable_bands", len(found["selectable"]), "d"),
    ]
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
    if args.full:
        record = {"corner": corner, "settings": settings, "hold": found["hold"], "window": [low, high],
                  "curves": {band: [list(map(float, volts)), list(map(float, hertz))]
                             for band, (volts, hertz) in found["curves"].items()},
                  "supplied": [{band: float(value) for band, value in part.items()} for part in found["supplied"]],
                  "drift": found["drift"], "figures": {name: value for name, value, _ in figures}}
        path = runner.folder / "ring_sweep.json"
        path.write_text(json.dumps(record, indent=1))
        print(f"sweep written to {path}", file=sys.stderr)
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Recorded full sweep
#------------------------------------------------------------------------------

def sweep_report(paths):
    """Text of doc/ring_sweep.txt from the full sweeps of several corners."""
    lines = ["# Generated by `make ring-sweep` (benches/ring.py --full, then benches/ring.py --report); do not edit.",
             "# Every band over its vctrl window at each corner, supply pushing at the hold level, and the",
             "# bench figures taken over all bands.", ""]
    for path in paths:
        record = json.loads(pathlib.Path(path).read_text())
        settings = record["settings"]
        lines.append(f"## {record['corner']}: {settings['vdd']} V, {settings['temp']} C, "
                     f"rscale {settings['rscale']}, cscale {settings['cscale']}, cwire {settings['cwire']:.3g} F, "
                     f"hold level {record['hold']:.4f} V")
        volts = next(iter(record["curves"].values()))[0]
        lines.append("band " + " ".join(f"{value:7.4f}" for value in volts) + "   GHz at vctrl (V); pushing %")
        for band in sorted(record["curves"], key=int):
            hertz = record["curves"][band][1]
            lower, upper = record["supplied"][0][band], record["supplied"][1][band]
            middle = float(np.interp(record["hold"], volts, hertz))
            lines.append(f"{int(band):4d} " + " ".join(f"{value / 1e9:7.4f}" for value in hertz)
                         + f"   {100 * (upper - lower) / middle:+.2f}")
        lines.append("figures: " + ", ".join(f"{name} {value:.4g}" for name, value in record["figures"].items()))
        lines.append("")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad ring bands over the vctrl window"))
    parser.add_argument("--full", action="store_true", help="every band at nine vctrl points, pushing and drift on all")
    parser.add_argument("--report", nargs="+", metavar="SWEEP", help="print the recorded sweep of these full runs")
    args = parser.parse_args()
    if args.report:
        run_main(lambda _: print(sweep_report(args.report)), args)
    else:
        run_main(ring_command, args)


if __name__ == "__main__":
    main()
