#------------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the loop bench measurements
#------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PERIOD = 4e-9
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def square(time, period, delay, rise=20e-12):
    """A +-1 square wave with linear edges, rising at delay + k * period."""
    phase = np.mod(time - delay, period)
    wave = np.where(phase < period / 2, 1.0, -1.0)
    ramp = phase < rise
    wave[ramp] = -1 + 2 * phase[ramp] / rise
    fall = (phase >= period / 2) & (phase < period / 2 + rise)
    wave[fall] = 1 - 2 * (phase[fall] - period / 2) / rise
    return wave


# Edges

def test_rising_edges_of_a_square_wave_land_on_mid_swing():
    time = np.arange(0, 20e-9, 1e-12)
    edges = measure.rising_edges(time, square(time, PERIOD, 1e-9))
    assert len(edges) == 5
    assert edges == pytest.approx(1e-9 + 10e-12 + PERIOD * np.arange(5), abs=0.5e-12)


def test_rising_edges_ignore_falling_ones():
    time = np.arange(0, 8e-9, 1e-12)
    edges = measure.rising_edges(time, -square(time, PERIOD, 1e-9))
    assert edges[0] == pytest.approx(1e-9 + PERIOD / 2 + 10e-12, abs=0.5e-12)


def test_rising_edges_need_matching_arrays():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 1, 2], [0, 1])


# Phase error

def test_late_feedback_gives_a_positive_error():
    reference = 1e-9 + PERIOD * np.arange(4)
    errors = measure.phase_errors(reference, reference + 37e-12, PERIOD)
    assert errors == pytest.approx(np.full(4, 37e-12), abs=1e-15)


def test_early_feedback_gives_a_negative_error():
    reference = 1e-9 + PERIOD * np.arange(4)
    errors = measure.phase_errors(reference, reference - 150e-12, PERIOD)
    assert errors == pytest.approx(np.full(4, -150e-12), abs=1e-15)


def test_a_missing_feedback_edge_is_nan_not_a_far_edge():
    reference = 1e-9 + PERIOD * np.arange(4)
    feedback = np.delete(reference + 10e-12, 2)
    errors = measure.phase_errors(reference, feedback, PERIOD)
    assert math.isnan(errors[2]) and errors[1] == pytest.approx(10e-12)


def test_phase_error_from_waveforms_keeps_its_sign_and_size():
    time = np.arange(0, 20e-9, 0.5e-12)
    ref = measure.rising_edges(time, square(time, PERIOD, 1e-9))
    fb = measure.rising_edges(time, square(time, PERIOD, 1e-9 + 200e-12))
    assert measure.phase_errors(ref, fb, PERIOD) == pytest.approx(np.full(len(ref), 200e-12), abs=1e-12)


# Lock

def lock_case(errors, per_period=16):
    reference = 2e-9 + PERIOD * np.arange(len(errors))
    feedback = reference + np.asarray(errors)
    start = feedback[0] - PERIOD
    oscillator = start + PERIOD / per_period * (np.arange(per_period * (len(errors) + 1)) + 0.5)
    return reference, feedback, oscillator


def test_lock_when_every_error_is_inside_the_window():
    locked, detail = measure.lock_verdict(*lock_case(np.full(40, 12e-12)), 16, PERIOD)
    assert locked == 1 and detail["worst_error"] == pytest.approx(12e-12)


def test_no_lock_when_one_error_is_outside_the_window():
    errors = np.full(40, 5e-12)
    errors[-3] = -25e-12
    locked, detail = measure.lock_verdict(*lock_case(errors), 16, PERIOD)
    assert locked == 0 and detail["worst_error"] == pytest.approx(25e-12)


@pytest.mark.parametrize("order", [(5e-12, -30e-12), (-30e-12, 5e-12)])
def test_worst_error_is_the_largest_magnitude_in_either_order(order):
    errors = np.full(40, 1e-12)
    errors[-6], errors[-2] = order
    _, detail = measure.lock_verdict(*lock_case(errors), 16, PERIOD)
    assert detail["worst_error"] == pytest.approx(30e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_while_the_error_changes_sign_across_the_window(sign):
    errors = sign * np.linspace(-10e-12, 1.5e-12, 40)
    locked, detail = measure.lock_verdict(*lock_case(errors), 16, PERIOD)
    assert locked == 1 and detail["fb_pulses"] == 33


def test_no_lock_with_the_wrong_division_ratio():
    locked, detail = measure.lock_verdict(*lock_case(np.zeros(40), per_period=15), 16, PERIOD)
    assert locked == 0 and not detail["count_ok"]


def test_no_lock_with_an_extra_feedback_pulse():
    reference, feedback, oscillator = lock_case(np.zeros(40))
    feedback = np.sort(np.append(feedback, reference[-10] + PERIOD / 2))
    locked, detail = measure.lock_verdict(reference, feedback, oscillator, 16, PERIOD)
    assert locked == 0 and not detail["count_ok"]


def test_lock_needs_enough_reference_edges():
    with pytest.raises(measure.MeasureError):
        measure.lock_verdict(*lock_case(np.zeros(20)), 16, PERIOD)


# Power

def test_constant_supply_current_gives_v_times_i():
    time = np.linspace(0, 10e-9, 1001)
    power = measure.average_power(time, np.full_like(time, -2e-3), 0.7, 1e-9, 9e-9)
    assert power == pytest.approx(1.4e-3, rel=1e-9)


def test_half_duty_current_gives_half_the_power():
    time = np.arange(0, 40e-9, 1e-12)
    current = -1e-3 * (square(time, PERIOD, 0, rise=1e-12) > 0)
    power = measure.average_power(time, current, 0.7, 4e-9, 36e-9)
    assert power == pytest.approx(0.35e-3, rel=2e-3)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.zeros_like(time), 0.7, 5e-9, 12e-9)


# Reading

def test_wrdata_file_is_read_by_name():
    waves = measure.read_wrdata(CASES / "wrdata_good.txt", ["ref", "fb"])
    assert list(waves) == ["time", "ref", "fb"]
    assert waves["fb"][2] == pytest.approx(-0.25)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["ref"])


def test_garbled_wrdata_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["ref", "fb"])


def test_wrdata_with_other_vectors_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["fb", "ref"])
