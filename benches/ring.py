#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ring.py  Ring bands, reach, gain, pushing and drift hold
#------------------------------------------------------------------------------
"""Usage:
    ring.py [--corner tt] [--out DIR] [--full]
"""

import argparse
import math
import sys

import numpy as np

import blocks
from deckrun import (BenchError, Runner, bench_body, cell_lines, corner_arguments, corner_settings, cpu_minutes,
                     folder_of, header_text, printed, run_main, run_ngspice)

TARGETS      = [ratio * blocks.REF_HZ for ratio in blocks.RATIOS]
EDGE         = blocks.WINDOW_EDGE
SUPPLIES     = (0.665, 0.735)
DRIFT_ENDS   = ({"vdd": 0.735, "temp": 0}, {"vdd": 0.665, "temp": 105})
COUNT_ERROR  = 1 / 64
TUNE_ERROR   = 0.002
BANDS        = list(range(32))

# Band estimate for the measuring windows only
BAND0_HZ     = 2.1e9       # band 0 at the hold level, tt
BAND31_HZ    = 5.5e9
SPEED        = {"tt": 1.0, "ss": 0.75, "ff": 1.4}
SLOWEST      = {"tt": 0.62, "ss": 0.45, "ff": 0.85}   # lowest speed against the estimate, window and drift included
PERIODS      = 1.3         # one whole period of some stage, plus the wait for its first crossing
LEAD_IN      = 1.0e-9      # first step of a run, not measured

#------------------------------------------------------------------------------
# Figures from band curves
#------------------------------------------------------------------------------

def check_curve(name, values):
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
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
    if not set(low) == set(hold) == set(high) or not low:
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
        volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
        blocks.curve_gain(volts, hertz)
        if len(volts) < 3:
            raise BenchError(f"band {band} has {len(volts)} points, too few for a gain spread")
        mean = (hertz[-1] - hertz[0]) / (volts[-1] - volts[0])
        if mean <= 0:
            raise BenchError(f"band {band} does not rise with vctrl")
        local = np.diff(hertz) / np.diff(volts)
        deviation = 100 * np.abs(local / mean - 1)
        index = int(np.argmax(deviation))
        if worst is None or deviation[index] > worst[0]:
            worst = (float(deviation[index]), band, float((volts[index] + volts[index + 1]) / 2))
    if worst is None:
        raise BenchError("no band curve for the gain spread")
    return worst


def pushing(lower, upper, nominal):
    """(largest frequency change in % of the nominal one, band) from the lower to the upper supply."""
    for name, values in (("the lower supply", lower), ("the upper supply", upper), ("the nominal supply", nominal)):
        check_curve(name, values)
    if not set(lower) == set(upper) or not set(lower) <= set(nominal) or not lower:
        raise BenchError("pushing needs both supplies of the same bands")
    worst = None
    for band in sorted(lower):
        change = 100 * (upper[band] - lower[band]) / nominal[band]
        if worst is None or abs(change) > abs(worst[0]):
            worst = (change, band)
    return worst


def search_errors(hold, band):
    """(error down, error up) of a search that ends on band: half the step to each neighbour plus a count."""
    below = hold[band] - hold[band - 1] if band - 1 in hold else None
    above = hold[band + 1] - hold[band] if band + 1 in hold else None
    if below is None and above is None:
        raise BenchError(f"band {band} has no measured neighbour for its search error")
    below = above if below is None else below
    above = below if above is None else above
    if below <= 0 or above <= 0:
        raise BenchError(f"the bands next to band {band} do not step upward")
    return below / (2 * hold[band]) + COUNT_ERROR, above / (2 * hold[band]) + COUNT_ERROR


def drift_margin(search_hold, held_low, held_high, bands):
    """(least margin in %, band, side) of bands searched at one extreme and held at the other.

    The target lies the worst search error below (side -1) or above (+1) the
    band's frequency at the search's hold level, and the held band must reach
    it inside the window.
    """
    for name, values in (("the search hold level", search_hold), ("the held window bottom", held_low),
                         ("the held window top", held_high)):
        check_curve(name, values)
    worst = None
    for band in bands:
        if band not in held_low or band not in held_high or band not in search_hold:
            raise BenchError(f"band {band} lacks a drift-hold point")
        down, up = search_errors(search_hold, band)
        for side, needed in ((-1, search_hold[band] * (1 - down)), (1, search_hold[band] * (1 + up))):
            margin = 100 * ((needed - held_low[band]) if side < 0 else (held_high[band] - needed)) / needed
            if worst is None or margin < worst[0]:
                worst = (margin, band, side)
    if worst is None:
        raise BenchError("no band for the drift hold")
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


def estimate_hz(band, settings):
    """Lowest frequency the band is expected to show anywhere in this bench."""
    speed = SLOWEST.get(settings["process"].lower(), min(SLOWEST.values()))
    return BAND0_HZ * (BAND31_HZ / BAND0_HZ) ** (band / 31) * speed


def windows_for(settings, known=None):
    """Measuring window of each step: PERIODS periods of its expected lowest frequency."""
    def lengths(steps):
        found = [LEAD_IN]
        for band, volts in steps[1:]:
            hertz = known.get((band, volts)) if known else None
            hertz = 0.85 * hertz if hertz else estimate_hz(band, settings)
            found.append(PERIODS / hertz)
        return found
    return lengths


def measure_points(runner, points, name, changes=None, known=None, swings=None):
    """{(band, vctrl): Hz} of (band, vctrl) points, a run for each band group.

    Within a group the vctrl order snakes from band to band, so that each band
    change comes without a vctrl step. Each run repeats its first step, because
    the band bank plates are still drifting from the initial state during the
    first nanoseconds.
    """
    groups = {}
    for band, volts in sorted(set(points)):
        groups.setdefault(band >> 3, {}).setdefault(band, []).append(volts)
    runs = []
    for _, bands in sorted(groups.items()):
        steps = []
        for index, (band, volts) in enumerate(sorted(bands.items())):
            steps += [(band, value) for value in sorted(volts, reverse=index % 2 == 1)]
        runs.append(steps[:1] + steps)
    found = {}
    settings = dict(runner.settings, **(changes or {}))
    for steps, hertz, swing in blocks.run_step_groups(runner, runs, name, windows_for(settings, known), changes):
        found.update(zip(steps[1:], hertz[1:]))
        if swings is not None:
            swings.extend(swing[1:])
    return found


def sweep(runner, bands, volts, name):
    """{(band, vctrl): Hz} of every band at every vctrl."""
    return measure_points(runner, [(band, value) for band in bands for value in volts], name)


def window_ends(runner):
    vdd = runner.settings["vdd"]
    return EDGE, vdd - EDGE


def tune(runner, target_hz):
    """(band, vctrl, Hz) of the band whose window holds the target nearest its middle, vctrl within 0.2%."""
    low, high = window_ends(runner)
    hold = hold_level(runner)
    speed = SPEED.get(runner.settings["process"].lower(), 1.0)
    guess = round(31 * math.log(target_hz / (BAND0_HZ * speed)) / math.log(BAND31_HZ / BAND0_HZ))
    wanted = {band for band in range(guess - 3, guess + 4) if 0 <= band <= 31}
    curves = {}
    for _ in range(5):
        found = sweep(runner, sorted(wanted - set(curves)), [low, hold, high], "tune_bands")
        curves.update({band: [found[(band, value)] for value in (low, hold, high)] for band in wanted - set(curves)})
        holding = [band for band, hertz in curves.items() if hertz[0] <= target_hz <= hertz[-1]]
        if holding:
            best = min(holding, key=lambda band: abs(math.log(target_hz ** 2 / (curves[band][0] * curves[band][-1]))))
            wanted = {band for band in (best - 1, best + 1) if 0 <= band <= 31} - set(curves)
            if not wanted:
                break
        elif all(hertz[-1] < target_hz for hertz in curves.values()) and max(curves) < 31:
            wanted = set(range(max(curves) + 1, min(max(curves) + 4, 32)))
        elif all(hertz[0] > target_hz for hertz in curves.values()) and min(curves) > 0:
            wanted = set(range(max(min(curves) - 3, 0), min(curves)))
        else:
            raise BenchError(f"no band holds {target_hz / 1e9:.4f} GHz inside the window")
    else:
        raise BenchError(f"the band choice for {target_hz / 1e9:.4f} GHz did not settle")

    # vctrl by interpolation, then checked
    volts, hertz = [low, hold, high], list(curves[best])
    for attempt in range(4):
        order = np.argsort(hertz)
        trial = float(np.interp(target_hz, np.asarray(hertz)[order], np.asarray(volts)[order]))
        found = measure_points(runner, [(best, trial)], f"tune_{attempt}")[(best, trial)]
        if abs(found / target_hz - 1) <= TUNE_ERROR:
            return best, trial, float(found)
        volts.append(trial)
        hertz.append(found)
        nearest = sorted(np.argsort(np.abs(np.asarray(hertz) - target_hz))[:2])
        volts, hertz = [volts[index] for index in nearest], [hertz[index] for index in nearest]
    raise BenchError(f"band {best} did not come within {TUNE_ERROR:.1%} of {target_hz / 1e9:.4f} GHz")


def highest_gain(runner):
    """{"gain", "band", "vctrl"} of the steepest segment of the fastest bands over the window.

    The bands change the ring's load capacitance while vctrl changes its
    conductance, so the gain in Hz/V rises with the band and the top ones hold
    the highest.
    """
    low, high = window_ends(runner)
    volts = list(np.linspace(low, high, 5))
    found = sweep(runner, [30, 31], volts, "gain")
    best = None
    for band in (30, 31):
        hertz = [found[(band, value)] for value in volts]
        slopes = np.diff(hertz) / np.diff(volts)
        index = int(np.argmax(slopes))
        if best is None or slopes[index] > best["gain"]:
            best = {"gain": float(slopes[index]), "band": band, "vctrl": float((volts[index] + volts[index + 1]) / 2)}
    return best


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def ring_command(args):
    corner, settings = corner_settings(args.corner)
    runner = Runner(folder_of(args, "ring", corner), settings)
    vdd = settings["vdd"]
    low, high = EDGE, vdd - EDGE
    hold = hold_level(runner)
    swings = []

    # every band at the window ends and the hold level
    nominal = measure_points(runner, [(band, value) for band in BANDS for value in (low, hold, high)], "bands",
                             swings=swings)
    low_hz = {band: nominal[(band, low)] for band in BANDS}
    hold_hz = {band: nominal[(band, hold)] for band in BANDS}
    high_hz = {band: nominal[(band, high)] for band in BANDS}
    chosen = blocks.selectable_bands(low_hz, high_hz, TARGETS)
    print(f"selectable bands {chosen}", file=sys.stderr)

    # gain points, supplies and drift ends of the selectable bands
    ring_v = blocks.curve_points(low, high, hold)
    extra = [(band, value) for band in chosen for value in ring_v if (band, value) not in nominal]
    nominal.update(measure_points(runner, extra, "curves", known=nominal, swings=swings))
    curves = {band: (ring_v, [nominal[(band, value)] for value in ring_v]) for band in chosen}

    supplied = {}
    for supply in SUPPLIES:
        if abs(supply - vdd) < 1e-6:
            supplied[supply] = {band: hold_hz[band] for band in chosen}
            continue
        found = measure_points(runner, [(band, hold) for band in chosen], f"supply_{supply * 1000:.0f}",
                               {"vdd": supply}, known=nominal, swings=swings)
        supplied[supply] = {band: found[(band, hold)] for band in chosen}

    ends = []
    for changes in DRIFT_ENDS:
        if abs(changes["vdd"] - vdd) < 1e-6 and abs(changes["temp"] - settings["temp"]) < 1e-6:
            ends.append({"hold": hold_hz, "low": low_hz, "high": high_hz})
            continue
        level = hold_level(runner, **changes)
        top = changes["vdd"] - EDGE
        known = {(band, value): nominal[(band, old)] for band in chosen
                 for value, old in ((low, low), (level, hold), (top, high))}
        found = measure_points(runner, [(band, value) for band in chosen for value in (low, level, top)],
                               f"drift_{changes['temp']}", changes, known=known, swings=swings)
        ends.append({"hold": {band: found[(band, level)] for band in chosen},
                     "low": {band: found[(band, low)] for band in chosen},
                     "high": {band: found[(band, top)] for band in chosen}})

    # figures
    fmin, fmin_band, fmax, fmax_band = frequency_range(low_hz, high_hz)
    share, share_band = overlap(low_hz, high_hz)
    reached, reach_band, reach_side = reach(low_hz, hold_hz, high_hz)
    spread, spread_band, spread_v = gain_spread(curves)
    push, push_band = pushing(supplied[SUPPLIES[0]], supplied[SUPPLIES[1]], hold_hz)
    drifts = [drift_margin(ends[search]["hold"], ends[1 - search]["low"], ends[1 - search]["high"], chosen)
              + (search,) for search in (0, 1)]
    margin, drift_band, drift_side, drift_search = min(drifts)
    gains = [gain for band in chosen for gain in blocks.curve_gain(*curves[band])]

    figures = [
        ("hold_v", hold, ".4f"), ("fmin_ghz", fmin / 1e9, ".4f"), ("fmin_band", fmin_band, "d"),
        ("fmax_ghz", fmax / 1e9, ".4f"), ("fmax_band", fmax_band, "d"),
        ("overlap_pct", share, ".2f"), ("overlap_band", share_band, "d"),
        ("reach_pct", reached, ".2f"), ("reach_band", reach_band, "d"),
        ("reach_vctrl", low if reach_side < 0 else high, ".4f"),
        ("kvco_spread_pct", spread, ".2f"), ("kvco_band", spread_band, "d"), ("kvco_vctrl", spread_v, ".4f"),
        ("gain_min_hz_per_v", min(gains), ".4g"), ("gain_max_hz_per_v", max(gains), ".4g"),
        ("pushing_pct", abs(push), ".3f"), ("pushing_signed_pct", push, ".3f"), ("pushing_band", push_band, "d"),
        ("pushing_vctrl", hold, ".4f"),
        ("drift_margin_pct", margin, ".2f"), ("drift_band", drift_band, "d"),
        ("drift_search_vdd", DRIFT_ENDS[drift_search]["vdd"], ".3f"),
        ("drift_side", drift_side, "d"),
        ("swing_min_v", min(swings), ".4f"), ("swing_max_v", max(swings), ".4f"),
        ("selectable_bands", len(chosen), "d"),
    ]
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main():
    parser = corner_arguments(argparse.ArgumentParser(description="criquad ring bands over the vctrl window"))
    run_main(ring_command, parser.parse_args())


if __name__ == "__main__":
    main()
