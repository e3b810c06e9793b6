#------------------------------------------------------------------------------
# test_divider.py  Divider start states, run length and verdict
#------------------------------------------------------------------------------

import pathlib
import random
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "divider_tb.sp"


def case_log(first, count, held=-0.29, delay=240.0):
    return (f"count_first = {first}\ncount = {count}\nfb_during_clear = {held} at= 5e-10\n"
            f"delay_clr_fb_ps = {delay}\n")


# Start states

def test_each_seed_draws_its_own_bits():
    for ratio in divider.RATIOS:
        starts = divider.start_states(ratio)
        for seed in divider.SEEDS:
            draw = random.Random(seed * 100 + ratio)
            assert starts[f"seed{seed}"] == [draw.randint(0, 1) for _ in divider.LATCHES]
    drawn = {tuple(bits) for ratio in divider.RATIOS for label, bits in divider.start_states(ratio).items()
             if label.startswith("seed")}
    assert len(drawn) >= 15


def test_every_case_starts_each_latch():
    for ratio in divider.RATIOS:
        for bits in divider.start_states(ratio).values():
            _, start = divider.divider_case(ratio, bits)
            assert len(start.split("\n")) == len(divider.LATCHES)


# Run length

@pytest.mark.parametrize("ratio", sorted(divider.RATIOS))
def test_the_run_reaches_the_latest_third_fb_rise(ratio):
    params, _ = divider.divider_case(ratio, divider.UNUSED["pre111_cnt11"])
    period = 1 / divider.FIN
    latest = divider.RELEASE + divider.FIRST_EDGE * period + 2 * ratio * period
    assert float(params["trel"]) == pytest.approx(divider.RELEASE)
    assert latest < float(params["tstop"]) < latest + period
    steps = float(params["tstop"]) / (0.02 * period)
    assert steps == pytest.approx(round(steps), abs=1e-6)


def test_the_release_falls_on_a_falling_input_edge():
    phase = (divider.RELEASE * divider.FIN) % 1
    assert 0.5 < phase < 0.7


def test_fb_is_read_low_before_the_release():
    window = re.search(r"(?m)^meas tran fb_during_clear max fb from=([0-9.]+)n to=\$&t_release$", DECK.read_text())
    assert window
    assert 0.2 < float(window[1]) < divider.RELEASE * 1e9


# Verdict

def test_a_prompt_right_count_passes():
    assert divider.divider_verdict(13, case_log(12.98, 13.0))[0]


@pytest.mark.parametrize("delay", [460.0, 1210.0, 0.0, -20.0])
def test_a_late_or_missing_first_rise_fails(delay):
    assert not divider.divider_verdict(13, case_log(12.98, 13.0, delay=delay))[0]


def test_the_first_rise_bound_follows_the_input_period():
    assert divider.divider_verdict(13, case_log(12.98, 13.0, delay=500.0), fin=2e9)[0]
    assert not divider.divider_verdict(13, case_log(12.98, 13.0, delay=500.0), fin=4e9)[0]


@pytest.mark.parametrize("first, count, held", [(12.0, 13.0, -0.29), (13.0, 14.0, -0.29), (13.0, 13.0, -0.1)])
def test_a_wrong_count_or_an_unheld_fb_fails(first, count, held):
    assert not divider.divider_verdict(13, case_log(first, count, held))[0]
