#------------------------------------------------------------------------------
# test_ring.py  Ring bench figures on curves with known answers
#------------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
from deckrun import BenchError  # noqa: E402


def bands(first, step, count, span):
    """Window ends of bands whose hold frequency rises by step from first, each span wide about it."""
    hold = {band: first * (1 + step) ** band for band in range(count)}
    low = {band: value * (1 - span) for band, value in hold.items()}
    high = {band: value * (1 + span) for band, value in hold.items()}
    return low, hold, high


# Range and overlap

def test_range_takes_the_lowest_bottom_and_highest_top():
    low, _, high = bands(2e9, 0.03, 32, 0.06)
    assert ring.frequency_range(low, high) == pytest.approx((2e9 * 0.94, 0, 2e9 * 1.03 ** 31 * 1.06, 31))


def test_overlap_is_a_share_of_the_wider_band():
    # band 0 spans 2.0 to 2.4 GHz and band 1 spans 2.3 to 2.5 GHz: 0.1 GHz over the wider 0.4 GHz
    low, high = {0: 2.0e9, 1: 2.3e9}, {0: 2.4e9, 1: 2.5e9}
    assert ring.overlap(low, high) == pytest.approx((25.0, 0))
    # the same pair with the wider band on top gives the same share
    low, high = {0: 2.1e9, 1: 2.3e9}, {0: 2.4e9, 1: 2.7e9}
    assert ring.overlap(low, high) == pytest.approx((25.0, 0))


@pytest.mark.parametrize("gap", [0, 2])
def test_overlap_picks_the_worst_pair_in_either_place(gap):
    low, _, high = bands(2e9, 0.03, 6, 0.06)
    pair = gap if gap == 0 else 4
    low[pair + 1] = high[pair] - 0.1 * (high[pair] - low[pair])
    assert ring.overlap(low, high) == pytest.approx((10.0, pair))


def test_bands_that_do_not_meet_give_a_negative_overlap():
    low, high = {0: 2.0e9, 1: 2.5e9}, {0: 2.4e9, 1: 2.8e9}
    assert ring.overlap(low, high)[0] == pytest.approx(-100 * 0.1 / 0.4)


def test_a_missing_band_fails_the_overlap():
    low, _, high = bands(2e9, 0.03, 4, 0.06)
    del low[2], high[2]
    with pytest.raises(BenchError):
        ring.overlap(low, high)


# Reach

def test_reach_takes_the_shorter_side():
    low, hold, high = {5: 0.95e9}, {5: 1e9}, {5: 1.08e9}
    assert ring.reach(low, hold, high) == pytest.approx((5.0, 5, -1))
    low, hold, high = {5: 0.90e9}, {5: 1e9}, {5: 1.04e9}
    assert ring.reach(low, hold, high) == pytest.approx((4.0, 5, 1))


def test_reach_is_relative_to_the_hold_frequency():
    # 0.3 GHz below and 0.4 GHz above 4 GHz is 7.5% and 10%, not 7.5% of the top
    assert ring.reach({1: 3.7e9}, {1: 4e9}, {1: 4.4e9})[0] == pytest.approx(7.5)


@pytest.mark.parametrize("worst", [3, 12])
def test_reach_picks_the_worst_band_in_either_place(worst):
    low, hold, high = bands(2e9, 0.03, 16, 0.06)
    low[worst] = hold[worst] * 0.97
    assert ring.reach(low, hold, high) == pytest.approx((3.0, worst, -1))


def test_a_frequency_that_is_not_a_number_fails_the_reach():
    with pytest.raises(BenchError):
        ring.reach({1: 3.7e9}, {1: math.nan}, {1: 4.4e9})
    with pytest.raises(BenchError):
        ring.reach({1: 3.7e9}, {2: 4e9}, {1: 4.4e9})


# Gain spread

def test_a_straight_curve_has_no_spread():
    volts = [0.2, 0.275, 0.35, 0.425, 0.5]
    hertz = [3e9 + 2e9 * (value - 0.2) for value in volts]
    assert ring.gain_spread({7: (volts, hertz)})[0] == pytest.approx(0, abs=1e-9)


def test_gain_spread_against_the_mean_over_the_window():
    # segments of 1, 2, 2 and 3 GHz/V over 0.1 V each: mean 2 GHz/V, worst 50% in the last segment
    volts = [0.2, 0.3, 0.4, 0.5, 0.6]
    hertz = [3.0e9, 3.1e9, 3.3e9, 3.5e9, 3.8e9]
    assert ring.gain_spread({4: (volts, hertz)}) == pytest.approx((50.0, 4, 0.55))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_gain_spread_picks_the_worse_band(order):
    volts = [0.2, 0.3, 0.4]
    mild = [3.0e9, 3.19e9, 3.4e9]
    steep = [3.0e9, 3.1e9, 3.4e9]
    curves = dict(zip(order, (mild, steep)))
    spread, band, _ = ring.gain_spread({band: (volts, hertz) for band, hertz in curves.items()})
    # slopes of 1 and 3 GHz/V about a mean of 2 GHz/V, against 1.9 and 2.1 for the mild one
    assert band == order[1]
    assert spread == pytest.approx(50.0)


@pytest.mark.parametrize("curve", [
    ([0.2, 0.3], [3e9, 3.1e9]),
    ([0.2, 0.3, 0.3], [3e9, 3.1e9, 3.2e9]),
    ([0.2, 0.3, 0.4], [3e9, math.nan, 3.2e9]),
    ([0.2, 0.3, 0.4], [3.2e9, 3.1e9, 3.0e9]),
])
def test_a_bad_curve_fails_the_gain_spread(curve):
    with pytest.raises(BenchError):
        ring.gain_spread({3: curve})


# Highest gain

GAIN_WINDOW = (0.2, 0.5)
GAIN_VOLTS = [0.2, 0.275, 0.35, 0.425, 0.5]


def gain_table(slopes, bands=range(32), volts=GAIN_VOLTS):
    """{(band, vctrl): Hz} of bands whose segments have the given slopes, Hz/V, from 2 GHz plus 0.1 GHz a band."""
    table = {}
    for band in bands:
        hertz = 2e9 + 0.1e9 * band
        table[(band, volts[0])] = hertz
        for index, slope in enumerate(slopes(band)):
            hertz += slope * (volts[index + 1] - volts[index])
            table[(band, volts[index + 1])] = hertz
    return table


def rising_gain(band):
    return [scale * 1e9 * (1 + 0.01 * band) for scale in (2.0, 2.4, 2.6, 2.2)]


def low_band_peak(band):
    return [4.0e9, 2.4e9, 2.6e9, 2.2e9] if band == 2 else rising_gain(band)


def reordered(table, order):
    keys = sorted(table, reverse=order == "falling")
    return {key: table[key] for key in keys}


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("slopes, band, vctrl, gain", [
    (rising_gain, 31, 0.3875, 2.6e9 * 1.31),
    (low_band_peak, 2, 0.2375, 4.0e9),
])
def test_highest_gain_picks_the_steepest_segment(order, slopes, band, vctrl, gain):
    found = ring.steepest_segment(reordered(gain_table(slopes), order), GAIN_WINDOW)
    assert found["band"] == band
    assert found["vctrl"] == pytest.approx(vctrl, abs=1e-9)
    assert found["gain"] == pytest.approx(gain, rel=1e-6)


def test_each_band_keeps_its_own_steepest_segment():
    found = ring.band_gains(gain_table(low_band_peak), GAIN_WINDOW)
    assert sorted(found) == list(range(32))
    assert (found[2]["gain"], found[2]["vctrl"]) == (pytest.approx(4.0e9), pytest.approx(0.2375))
    assert (found[9]["gain"], found[9]["vctrl"]) == (pytest.approx(2.6e9 * 1.09), pytest.approx(0.3875))


def test_highest_gain_runs_every_band_over_the_window(monkeypatch):
    asked = {}

    def sweep(runner, bands, volts, name):
        asked.update(bands=list(bands), volts=list(volts))
        return gain_table(low_band_peak, bands, volts)
    monkeypatch.setattr(ring, "sweep", sweep)
    runner = type("Runner", (), {"settings": {"vdd": 0.7}})()
    found = ring.highest_gain(runner)
    assert asked["bands"] == list(range(32))
    assert asked["volts"] == pytest.approx(GAIN_VOLTS)
    assert set(found) == {"gain", "band", "vctrl"}
    assert (found["band"], found["vctrl"]) == (2, pytest.approx(0.2375))


@pytest.mark.parametrize("swap", ["volts and hertz", "band and point"])
def test_a_table_with_swapped_axes_fails_the_highest_gain(swap):
    table = gain_table(rising_gain)
    if swap == "volts and hertz":
        table = {(band, hertz): volts for (band, volts), hertz in table.items()}
    else:
        table = {(volts, band): hertz for (band, volts), hertz in table.items()}
    with pytest.raises(BenchError):
        ring.steepest_segment(table, GAIN_WINDOW)


@pytest.mark.parametrize("damage", ["missing point", "missing end", "missing band", "nan", "inf", "text"])
def test_a_damaged_curve_fails_the_highest_gain(damage):
    table = gain_table(rising_gain)
    if damage == "missing point":
        del table[(7, 0.35)]
    elif damage == "missing end":
        for band in range(32):
            del table[(band, 0.5)]
    elif damage == "missing band":
        for volts in GAIN_VOLTS:
            del table[(12, volts)]
    else:
        table[(20, 0.425)] = {"nan": math.nan, "inf": math.inf, "text": "4.1e9"}[damage]
    with pytest.raises(BenchError):
        ring.steepest_segment(table, GAIN_WINDOW)


def test_a_band_that_falls_with_vctrl_fails_the_highest_gain():
    table = gain_table(lambda band: [2e9, -0.1e9, 2e9, 2e9] if band == 5 else rising_gain(band))
    with pytest.raises(BenchError, match="band 5"):
        ring.steepest_segment(table, GAIN_WINDOW)


# Pushing

def test_pushing_is_the_change_over_the_nominal_frequency():
    found = ring.pushing({9: 3.96e9}, {9: 4.00e9}, {9: 4.0e9})
    assert found == pytest.approx((1.0, 9))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_pushing_keeps_the_sign_of_the_largest_change(order):
    nominal = {1: 4e9, 2: 4e9}
    lower = dict(zip(order, (4.01e9, 3.99e9)))
    upper = dict(zip(order, (3.99e9, 4.00e9)))
    change, band = ring.pushing(lower, upper, nominal)
    assert band == order[0]
    assert change == pytest.approx(-0.5)


def test_pushing_without_both_supplies_fails():
    with pytest.raises(BenchError):
        ring.pushing({1: 4e9, 2: 4e9}, {1: 4e9}, {1: 4e9, 2: 4e9})
    with pytest.raises(BenchError):
        ring.pushing({1: 4e9}, {1: "4e9"}, {1: 4e9})


# Search at the ends of the range

SEARCH_TEXT = """
  localparam logic [9:0] TARGET     = 10'd64;
  localparam logic [9:0] SPREAD     = 10'd2;
  localparam logic [9:0] END_SPREAD = 10'd5;
"""


def test_spreads_come_from_the_search_logic():
    assert ring.search_spreads(SEARCH_TEXT) == (2, 5)
    assert ring.search_spreads() == ring.search_spreads(ring.SEARCH_RTL.read_text())


@pytest.mark.parametrize("damage", [lambda text: text.replace("END_SPREAD = 10'd5", "END_SPREAD = 10'h5"),
                                    lambda text: text.replace("  localparam logic [9:0] SPREAD     = 10'd2;\n", ""),
                                    lambda text: text + "  localparam logic [9:0] SPREAD = 10'd3;\n",
                                    lambda text: text.replace("10'd5", "2'd5")])
def test_a_missing_or_garbled_spread_fails(damage):
    with pytest.raises(BenchError):
        ring.search_spreads(damage(SEARCH_TEXT))


def test_the_count_is_64_reference_cycles_of_fb():
    # band 0 at ff, 0.735 V and 105 C: 3.2086 GHz against 3.0 GHz
    assert ring.window_count(3.2086e9, 3.0e9) == pytest.approx(68.45, abs=0.01)
    assert ring.window_count(3.9e9, 4.0e9) == pytest.approx(62.4)
    with pytest.raises(BenchError):
        ring.window_count(float("nan"), 3.0e9)


def test_the_kept_band_is_the_nearest_count_and_the_slower_on_a_tie():
    target = 3.0e9
    hold = {3: target * 59 / 64, 4: target * 62 / 64, 5: target * 65.5 / 64, 6: target * 69 / 64}
    assert ring.kept_band(hold, target) == 5
    hold[4] = target * 62.5 / 64
    assert ring.kept_band(hold, target) == 4


def test_a_kept_band_without_its_measured_neighbours_fails():
    with pytest.raises(BenchError):
        ring.kept_band({4: 3.0e9, 5: 3.1e9}, 3.1e9)
    assert ring.kept_band({0: 3.2e9, 1: 3.3e9}, 3.0e9) == 0


@pytest.mark.parametrize("band, count, allowed", [(0, 68.4, 5), (0, 62.0, 2), (31, 62.4, 5), (31, 66.0, 2),
                                                  (12, 68.4, 2), (1, 68.4, 2)])
def test_only_an_end_band_beyond_the_bank_takes_the_end_spread(band, count, allowed):
    assert ring.accepted_error(band, count, (2, 5)) == allowed


def test_the_search_margin_of_a_fast_band_0():
    target = 3.0e9
    hold = {0: target * 68.4 / 64, 1: target * 70.1 / 64, 2: target * 72.1 / 64}
    # 68.4 reads 68 or 69 as the fb phase falls: five counts off, one more than the real count allows
    assert ring.search_end_margin([hold], (2, 2), [target]) == pytest.approx((-2.4, 0, target, 0, 68.4))
    assert ring.search_end_margin([hold], (2, 5), [target])[0] == pytest.approx(0.6)
    # 65.9 reads 65 or 66 and passes two counts; 66.1 can read 67 and fails
    hold = {0: target * 60 / 64, 1: target * 65.9 / 64, 2: target * 69 / 64}
    assert ring.search_end_margin([hold], (2, 5), [target])[0] == pytest.approx(0.1)
    hold[1] = target * 66.1 / 64
    assert ring.search_end_margin([hold], (2, 5), [target])[0] == pytest.approx(-0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_the_search_margin_takes_the_worst_condition_in_either_place(order):
    target = 4.0e9
    good = {29: target * 60 / 64, 30: target * 63.9 / 64, 31: target * 67 / 64}
    poor = {29: target * 57 / 64, 30: target * 59 / 64, 31: target * 61.2 / 64}
    holds = [good, poor][::order]
    margin, band, _, index, count = ring.search_end_margin(holds, (2, 3), [target])
    assert (margin, band, count) == (pytest.approx(0.2), 31, pytest.approx(61.2))
    assert holds[index] is poor


def test_the_end_hold_margin_against_every_condition():
    lows = [{0: 2.80e9}, {0: 2.95e9}]
    highs = [{0: 3.60e9}, {0: 3.70e9}]
    margin, band, target, index, side = ring.end_hold_margin([(0, 3.0e9)], lows, highs)
    assert (band, target, index, side) == (0, 3.0e9, 1, -1)
    assert margin == pytest.approx(100 * 0.05 / 3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_end_hold_finds_the_short_side_in_either_place(order):
    lows = [{31: 3.5e9}, {31: 3.6e9}][::order]
    highs = [{31: 4.1e9}, {31: 4.3e9}][::order]
    margin, _, _, index, side = ring.end_hold_margin([(31, 4.0e9)], lows, highs)
    assert side == 1 and highs[index][31] == 4.1e9
    assert margin == pytest.approx(2.5)


def test_an_end_band_beyond_its_window_has_a_negative_margin_and_a_missing_end_fails():
    assert ring.end_hold_margin([(0, 3.0e9)], [{0: 3.1e9}], [{0: 3.5e9}])[0] < 0
    with pytest.raises(BenchError):
        ring.end_hold_margin([(0, 3.0e9)], [{1: 2.9e9}], [{0: 3.5e9}])
    with pytest.raises(BenchError):
        ring.end_hold_margin([], [{0: 2.9e9}], [{0: 3.5e9}])


# Drift hold

def test_search_error_is_half_each_step_plus_one_count():
    hold = {4: 3.0e9, 5: 3.1e9, 6: 3.3e9}
    down, up = ring.search_errors(hold, 5)
    assert down == pytest.approx(0.05 / 3.1 + 1 / 64)
    assert up == pytest.approx(0.10 / 3.1 + 1 / 64)


def test_search_error_at_the_edge_takes_the_other_step():
    down, up = ring.search_errors({4: 3.0e9, 5: 3.1e9}, 5)
    assert up == pytest.approx(down)
    with pytest.raises(BenchError):
        ring.search_errors({5: 3.1e9}, 5)


def test_chosen_bands_are_the_nearest_to_each_target():
    hold = {band: 2.9e9 * 1.03 ** band for band in range(12)}
    picked = ring.chosen_bands(hold, [3.0e9, 3.5e9])
    assert picked == [1, 6]


def test_drift_margin_against_the_window_ends():
    # steps of 3.2%: error 1.6% + 1/64 each side of 4 GHz
    search = {9: 4e9 / 1.032, 10: 4e9, 11: 4e9 * 1.032}
    error = 0.016 + 1 / 64
    held_low, held_high = {10: 3.7e9}, {10: 4.3e9}
    margin, band, side = ring.drift_margin(search, held_low, held_high, [10])
    needed_down = 4e9 * (1 - 0.5 * (1 - 1 / 1.032) - 1 / 64)
    needed_up = 4e9 * (1 + error)
    assert (band, side) == (10, 1)
    assert margin == pytest.approx(min(100 * (needed_down - 3.7e9) / needed_down,
                                       100 * (4.3e9 - needed_up) / needed_up))


@pytest.mark.parametrize("side", [-1, 1])
def test_drift_margin_finds_the_short_side(side):
    search = {4: 3.88e9, 5: 4e9, 6: 4.12e9}
    low, high = {5: 3.5e9}, {5: 4.5e9}
    if side < 0:
        low[5] = 3.8e9
    else:
        high[5] = 4.2e9
    margin, band, found = ring.drift_margin(search, low, high, [5])
    assert found == side
    assert margin < 3


def test_a_band_held_beyond_its_window_has_a_negative_margin():
    search = {4: 3.88e9, 5: 4e9, 6: 4.12e9}
    margin, _, side = ring.drift_margin(search, {5: 3.95e9}, {5: 4.5e9}, [5])
    assert side == -1
    assert margin < 0


def test_a_drift_band_without_held_points_fails():
    search = {4: 3.88e9, 5: 4e9, 6: 4.12e9}
    with pytest.raises(BenchError):
        ring.drift_margin(search, {}, {5: 4.5e9}, [5])
    with pytest.raises(BenchError):
        ring.drift_margin(search, {5: 3.5e9}, {5: 4.5e9}, [])


# Windows and the recorded sweep

def test_windows_hold_a_period_of_the_slowest_expected_frequency():
    settings = {"process": "ss"}
    lengths = ring.windows_for(settings, known={(3, 0.33): 2e9})([(3, 0.33), (3, 0.2)])
    assert lengths[0] == pytest.approx(ring.PERIODS / (ring.SURE * 2e9))
    assert lengths[1] > 1 / (ring.estimate_hz(3, settings) * 0.9)


def test_band_law_is_slowed_only_where_r_times_c_exceeds_its_process():
    import deckrun
    corners = dict(deckrun.CORNERS, **deckrun.CROSSINGS)
    for name, settings in corners.items():
        for band in (0, 16, 31):
            law = ring.BAND0_HZ * (ring.BAND31_HZ / ring.BAND0_HZ) ** (band / 31) * ring.SPEED[settings["process"]]
            if name == "ff_rc_high":
                assert ring.estimate_hz(band, settings) == pytest.approx(law / 2.25, rel=1e-12)
            else:
                assert ring.estimate_hz(band, settings) == law
    # a measured speed already carries the corner
    assert ring.estimate_hz(16, corners["ff_rc_high"], 0.71) == pytest.approx(
        ring.estimate_hz(16, corners["tt"]) * 0.71, rel=1e-12)


def test_first_window_at_ff_rc_high_holds_a_period_of_the_ring():
    import deckrun
    # band 16 at the hold level ran at 2.46 GHz there, and the ff law alone gave 0.30 ns
    length = ring.windows_for(deckrun.CROSSINGS["ff_rc_high"])([(16, 0.33)])[0]
    assert length > 1.25 / 2.46e9
    assert ring.windows_for(deckrun.CORNERS["ff"])([(16, 0.33)])[0] < 1 / 2.46e9


def test_first_band_is_held_to_the_bank():
    import deckrun
    assert ring.first_band(4e9, deckrun.CROSSINGS["ff_rc_high"]) == 31
    assert ring.first_band(4e9, deckrun.CORNERS["ss"]) == 31
    assert ring.first_band(1e9, deckrun.CORNERS["tt"]) == 0
    assert ring.first_band(4e9, deckrun.CORNERS["tt"]) == 21


def test_a_garbled_sweep_record_fails(tmp_path):
    path = tmp_path / "ring_sweep.json"
    path.write_text("{\"corner\": \"tt\", \"curves\": ")
    with pytest.raises(ValueError):
        ring.sweep_report([path])
    with pytest.raises(OSError):
        ring.sweep_report([tmp_path / "missing.json"])


# Stage periods and swing

def stage(time, period, delay, duty=0.5):
    """+0.1 V for duty of each period after delay, -0.1 V otherwise, with 2 ps ramps."""
    phase = np.mod(time - delay, period) / period
    return np.interp(phase, [0, 2e-12 / period, duty, duty + 2e-12 / period, 1], [-0.1, 0.1, 0.1, -0.1, -0.1])


def test_periods_of_uneven_halves_give_the_true_frequency():
    import blocks
    time = np.arange(0, 3e-9, 0.5e-12)
    signals = [stage(time, 250e-12, 0.0, duty=0.4), stage(time, 250e-12, 70e-12, duty=0.6)]
    found = blocks.period_frequencies(time, signals, [(0.1e-9, 0.45e-9), (1.0e-9, 2.9e-9)])
    assert found == pytest.approx([4e9, 4e9], rel=1e-3)


def test_a_window_shorter_than_a_period_fails():
    import blocks
    time = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(BenchError):
        blocks.period_frequencies(time, [stage(time, 400e-12, 0.0)], [(0.1e-9, 0.3e-9)])


def test_swing_is_half_the_differential_peak_to_peak():
    import blocks
    time = np.arange(0, 2e-9, 1e-12)
    osc = 0.28 * np.sin(2 * np.pi * 4e9 * time)
    assert blocks.segment_swings(time, osc, [(0.5e-9, 1.5e-9)]) == pytest.approx([0.28], rel=1e-3)
    with pytest.raises(BenchError):
        blocks.segment_swings(time, osc, [(3e-9, 4e-9)])


# Stepped ring deck

def test_the_stepped_deck_takes_the_solver_options_once():
    import blocks
    settings = {"process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}
    plain, _ = blocks.ring_steps_deck(settings, [(16, 0.2), (17, 0.2)], "case", [0.5e-9, 0.5e-9])
    text, _ = blocks.ring_steps_deck(settings, [(16, 0.2), (17, 0.2)], "case", [0.5e-9, 0.5e-9], options=ring.SOLVER)
    lines = text.split("\n")
    assert lines.count(ring.SOLVER) == 1
    assert ".option method=trap" not in lines
    assert plain.split("\n").count(".option method=trap") == 1
    assert len(lines) == len(plain.split("\n"))


def test_the_ring_sweeps_leave_the_load_on_fb_out(monkeypatch, tmp_path):
    import blocks
    import deckrun
    texts = []

    def run(folder, name, text, expect_end=None):
        texts.append(text)
        raise BenchError("stopped")
    monkeypatch.setattr(blocks, "run_ngspice", run)
    with pytest.raises(BenchError):
        ring.measure_points(deckrun.Runner(tmp_path, dict(deckrun.CORNERS["tt"])), [(16, 0.33)], "case")
    assert texts and not any(re.search(r"(?im)^x\w+\s.*\b(pfd|lock_sampler|ref_rx)\s*$", text) for text in texts)
    assert all(re.search(r"(?im)^xfb\s+fb_p fb_n", text) for text in texts)


# Doubled wire loads

def band_law(band, volts, changes):
    """A ring that rises 3.2% a band and 120% a volt, and slows with supply and heat."""
    vdd, temp = (changes or {}).get("vdd", 0.7), (changes or {}).get("temp", 25)
    return 2.1e9 * 1.032 ** band * (1 + 1.2 * (volts - 0.33)) * (1 + 0.2 * (vdd - 0.7)) * (1 - 2e-4 * (temp - 25))


def ring_on_a_law(monkeypatch, capsys, tmp_path, cwire, full=False, law=band_law):
    """(printed figures in order, names of the measured point sets, hold level runs) of ring_command."""
    import argparse
    settings = {"process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": cwire}
    measured, holds = [], []

    def hold_level(runner, vdd=None, temp=None):
        holds.append((vdd, temp))
        return 0.33 + 0.1 * ((vdd or 0.7) - 0.7)

    def measure_sets(runner, sets, swings=None, speed=None):
        found = []
        for name, points, changes, _ in sets:
            measured.append(name)
            found.append({(band, volts): law(band, volts, changes) for band, volts in points})
            if swings is not None:
                swings.extend(0.27 + 0.001 * band for band, _ in points)
        return found

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(ring, "corner_settings", lambda name: (name, dict(settings)))
    monkeypatch.setattr(ring, "hold_level", hold_level)
    monkeypatch.setattr(ring, "measure_sets", measure_sets)
    ring.ring_command(argparse.Namespace(corner="tt", out=str(tmp_path), full=full))
    lines = [line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")]
    return [(name, float(value)) for name, value in lines], measured, holds


def test_the_doubled_wire_run_is_the_band_sweep_alone(monkeypatch, capsys, tmp_path):
    doubled, measured, holds = ring_on_a_law(monkeypatch, capsys, tmp_path, 3e-16)
    assert measured == ["speed", "bands"]
    assert holds == [(None, None)]
    assert [name for name, _ in doubled] == ["hold_v", "fmin_ghz", "fmin_band", "fmax_ghz", "fmax_band",
                                             "overlap_pct", "overlap_band", "reach_pct", "reach_band",
                                             "reach_vctrl", "selectable_bands", "cpu_minutes"]


def test_the_doubled_wire_run_prints_what_the_full_run_prints(monkeypatch, capsys, tmp_path):
    doubled, _, _ = ring_on_a_law(monkeypatch, capsys, tmp_path, 3e-16)
    full, measured, holds = ring_on_a_law(monkeypatch, capsys, tmp_path, 1.5e-16)
    assert sorted(holds[1:], key=str) == sorted(((end["vdd"], end["temp"]) for end in ring.SEARCH_ENDS), key=str)
    assert "judged0" in measured
    names = [name for name, _ in full]
    for name in ("kvco_spread_pct", "pushing_pct", "drift_margin_pct", "end_search_margin", "end_hold_margin_pct",
                 "swing_min_v", "swing_max_v"):
        assert name in names
    full = dict(full)
    for name, value in doubled:
        if name != "cpu_minutes":
            assert value == full[name], name


def test_the_end_search_runs_at_every_supply_and_temperature_end(monkeypatch, capsys, tmp_path):
    # band 0 counts 68.6 at 3.0 GHz where the law runs fastest (0.735 V, 0 C)
    def fastest(band, volts):
        return band_law(band, volts, {"vdd": 0.735, "temp": 0})
    scale = 68.6 / 64 * 3.0e9 / fastest(0, 0.33 + 0.1 * 0.035)
    law = lambda band, volts, changes: scale * band_law(band, volts, changes)  # noqa: E731
    printed, _, holds = ring_on_a_law(monkeypatch, capsys, tmp_path, 1.5e-16, law=law)
    printed = dict(printed)
    assert set(holds[1:]) == {(end["vdd"], end["temp"]) for end in ring.SEARCH_ENDS}
    assert printed["end_search_margin"] == pytest.approx(ring.search_spreads()[1] - 4.6, abs=0.005)
    assert (printed["end_search_band"], printed["end_search_ratio"]) == (0, 12)
    assert (printed["end_search_vdd"], printed["end_search_temp"]) == (0.735, 0)
    assert printed["end_search_count"] == pytest.approx(68.6, abs=0.005)
    # band 0 at 0.2 V and 105 C, the slowest end of its window
    bottom = law(0, 0.2, {"vdd": 0.665, "temp": 105})
    assert printed["end_hold_margin_pct"] <= 100 * (3.0e9 - bottom) / 3.0e9 + 0.005


def test_only_a_wire_load_above_the_nominal_one_is_a_wire_study():
    assert not ring.wire_study({"cwire": ring.NOMINAL_WIRE})
    assert not ring.wire_study({"cwire": 1.5e-16})
    assert ring.wire_study({"cwire": 3e-16})


def test_a_full_sweep_runs_everything_at_any_wire_load(monkeypatch, capsys, tmp_path):
    printed, measured, holds = ring_on_a_law(monkeypatch, capsys, tmp_path, 3e-16, full=True)
    assert len(holds) == 5 and {"judged1", "judged2", "judged3", "judged4"} <= set(measured)
    assert "drift_margin_pct" in dict(printed) and "end_search_margin" in dict(printed)
    lines = ring.sweep_report([tmp_path / "ring_sweep.json"]).split("\n")
    assert [line.split()[0] for line in lines if line[:4].strip().isdigit()] == [str(band) for band in ring.BANDS]


def test_law_bands_spans_the_ratio():
    step = (ring.BAND31_HZ / ring.BAND0_HZ) ** (1 / 31)
    assert ring.law_bands(step ** 5 / 1.001) == 5
    assert ring.law_bands(step ** 5 * 1.001) == 6
    assert ring.law_bands(1.0001) == 1
    assert ring.law_bands(2.0) == math.ceil(31 * math.log(2.0) / math.log(ring.BAND31_HZ / ring.BAND0_HZ))


def test_tune_reaches_a_band_far_from_the_law(monkeypatch):
    # a ring 1.8 times faster than the band law at ss, as with R and C at 0.8 on ss silicon
    settings = dict(process="ss", vdd=0.665, temp=105, rscale=0.8, cscale=0.8, cwire=1.5e-16)
    low, high = ring.window_ends(settings)

    def frequency(band, volts):
        middle = 1.8 * ring.estimate_hz(band, settings)
        return middle * (1 + 0.1 * (volts - (low + high) / 2) / (high - low))

    def points(runner, found, name, **_):
        return {point: frequency(*point) for point in found}

    monkeypatch.setattr(ring, "sweep", lambda runner, bands, volts, name: points(
        runner, [(band, value) for band in bands for value in volts], name))
    monkeypatch.setattr(ring, "measure_points", points)
    runner = type("Runner", (), {"settings": settings})()
    band, volts, hertz = ring.tune(runner, 3.0e9)
    assert frequency(band, low) <= 3.0e9 <= frequency(band, high)
    assert abs(hertz / 3.0e9 - 1) <= ring.TUNE_ERROR
