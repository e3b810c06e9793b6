#------------------------------------------------------------------------------
# test_divider_fmax.py  Divider counts, verdicts and the fmax bisection
#------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import divider_fmax  # noqa: E402
from deckrun import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD     = 0.7
HERTZ   = 10e9
RELEASE = 0.2e-9


def waves(ratio, delay=0.13e-9, periods=3, stop=None, clear_falls=True, early_fb=False):
    """Input sine, a square fb of ratio input periods starting delay after release, and div_clr."""
    stop = stop or RELEASE + delay + (periods * ratio + 0.5) / HERTZ
    time = np.arange(0.0, stop, 0.01 / HERTZ)
    clock = 0.125 * np.sin(2 * np.pi * HERTZ * time)
    clear = np.where(time < RELEASE, VDD, 0.0) if clear_falls else np.where(time < RELEASE, 0.0, VDD)
    phase = (time - RELEASE - delay) * HERTZ / ratio
    fb = np.where(phase >= 0, np.where(np.mod(phase, 1.0) < 0.5, 0.1, -0.1), -0.1)
    if early_fb:
        fb = np.where((time > 0.05e-9) & (time < 0.1e-9), 0.1, fb)
    return time, clock, fb, clear


# Counts between fb edges

@pytest.mark.parametrize("ratio", [12, 13, 16])
def test_counts_are_input_cycles_between_fb_edges(ratio):
    found = divider_fmax.fb_counts(*waves(ratio), VDD)
    assert found == [ratio, ratio, ratio]
    assert divider_fmax.counts_right(found, ratio, 2)


def test_a_divider_at_twice_the_ratio_is_caught():
    found = divider_fmax.fb_counts(*waves(26, periods=2), VDD)
    assert found == [26, 26]
    assert not divider_fmax.counts_right(found, 13, 1)


def test_fb_edges_during_clear_are_not_counted():
    assert divider_fmax.fb_counts(*waves(14, early_fb=True), VDD) == [14, 14, 14]


def test_a_clear_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        divider_fmax.fb_counts(*waves(14, clear_falls=False), VDD)


def test_a_still_clock_fails():
    time, clock, fb, clear = waves(14)
    with pytest.raises(MeasureError):
        divider_fmax.fb_counts(time, np.zeros_like(clock), fb, clear, VDD)


def test_waves_of_unequal_length_fail():
    time, clock, fb, clear = waves(14)
    with pytest.raises(MeasureError):
        divider_fmax.fb_counts(time, clock, fb[:-5], clear, VDD)


def test_a_still_fb_is_a_miscount_not_an_error():
    time, clock, fb, clear = waves(14)
    found = divider_fmax.fb_counts(time, clock, np.full_like(fb, -0.1), clear, VDD)
    assert found == []
    assert not divider_fmax.counts_right(found, 14, 1)


# Verdicts

@pytest.mark.parametrize("counts", [[13, 14], [14, 13], [13, 13, 12], [12, 13, 13], [13]])
def test_any_wrong_or_missing_period_is_a_miscount(counts):
    assert not divider_fmax.counts_right(counts, 13, 2)


def test_every_whole_period_is_judged():
    assert divider_fmax.counts_right([15, 15], 15, 1)
    assert not divider_fmax.counts_right([15, 16], 15, 1)
    assert divider_fmax.counts_right([15, 15], 15, 2)


@pytest.mark.parametrize("ratio, periods", [(11, 2), (17, 2), (16, 0)])
def test_an_unknown_ratio_or_no_period_fails(ratio, periods):
    with pytest.raises(BenchError):
        divider_fmax.counts_right([ratio, ratio], ratio, periods)


def test_the_run_holds_the_periods_after_the_first_edge_allowance():
    stop = divider_fmax.stop_time(16, 20e9, 2)
    assert stop == pytest.approx(divider_fmax.RELEASE + divider_fmax.FIRST_EDGE + 33 / 20e9)
    assert divider_fmax.stop_time(13, 10e9, 1) == pytest.approx(divider_fmax.RELEASE + divider_fmax.FIRST_EDGE + 1.4e-9)


# Bisection

def test_bisection_brackets_the_highest_counting_frequency():
    tried = []

    def passes(hertz):
        tried.append(hertz)
        return hertz < 27.3e9
    low, high = divider_fmax.highest_counting(passes, 7e9, 56e9, 7)
    assert low < 27.3e9 <= high
    assert high / low == pytest.approx(8 ** (1 / 128))
    assert len(tried) == 9


def test_bisection_stops_when_the_bottom_fails():
    assert divider_fmax.highest_counting(lambda hertz: False, 7e9, 56e9, 7) == (None, 7e9)


def test_bisection_stops_when_the_top_passes():
    assert divider_fmax.highest_counting(lambda hertz: True, 7e9, 56e9, 7) == (56e9, None)


@pytest.mark.parametrize("low, high, steps", [(56e9, 7e9, 7), (0.0, 7e9, 7), (7e9, 56e9, 0)])
def test_a_bad_bracket_fails(low, high, steps):
    with pytest.raises(BenchError):
        divider_fmax.highest_counting(lambda hertz: True, low, high, steps)


# Sweep record

SWEEP = "\n".join(["ring_fmax_ghz = 5.9908"] +
                  [f"n{ratio}_pass_ghz = 27.1\nn{ratio}_fail_ghz = 27.6" for ratio in (12, 13, 14, 15)] +
                  ["n16_pass_ghz = 30.2", "n16_fail_ghz = none", "fmax_ghz = 27.1000", "fmax_ratio = 4.5236",
                   "cpu_minutes = 6.1"])


def test_sweep_figures_are_read():
    found = divider_fmax.sweep_figures(SWEEP)
    assert found["n13_pass_ghz"] == pytest.approx(27.1)
    assert found["n16_fail_ghz"] is None
    assert found["fmax_ratio"] == pytest.approx(4.5236)


@pytest.mark.parametrize("change", [("n14_fail_ghz = 27.6\n", ""), ("fmax_ratio = 4.5236", "fmax_ratio = none"),
                                    ("n12_pass_ghz = 27.1", "n12_pass_ghz = 27,1")])
def test_a_broken_sweep_record_fails(change):
    with pytest.raises(BenchError):
        divider_fmax.sweep_figures(SWEEP.replace(*change))
