#------------------------------------------------------------------------------
# test_spur.py  Spur arithmetic, ripple sum and static-offset search
#------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spur  # noqa: E402

REF = 250e6
PERIOD = 1 / REF
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ripple(time, amplitude, phase=0.3, level=0.35, harmonic=0.0, drift=0.0):
    """A vctrl record: DC level, a sine at fref, its second harmonic and a straight drift."""
    angle = 2 * math.pi * REF * time
    return (level + amplitude * np.sin(angle + phase) + harmonic * np.cos(2 * angle + 1.0)
            + drift * (time - time[0]))


def uneven_time(stop, points=3001, seed=7):
    """Increasing, unevenly spaced times from 0 to stop, as a solver writes them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


# Spur arithmetic

def test_spur_of_a_known_ripple():
    # 2 GHz/V and 1 mV give a peak deviation of 2 MHz, a sideband of 2e6 / (2 * 250e6)
    assert spur.spur_dbc(2e9, 1e-3, REF) == pytest.approx(20 * math.log10(0.004), abs=1e-9)
    assert spur.spur_dbc(2e9, 1e-3, REF) == pytest.approx(-47.96, abs=0.01)


def test_spur_rises_6_db_for_twice_the_gain_or_ripple():
    base = spur.spur_dbc(1.5e9, 2e-4)
    assert spur.spur_dbc(3e9, 2e-4) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.spur_dbc(1.5e9, 4e-4) - base == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (-2e9, 1e-3), (2e9, 0.0), (2e9, float("nan"))])
def test_spur_of_no_gain_or_no_ripple_fails(kvco, amplitude):
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc(kvco, amplitude)


# Fourier component

@pytest.mark.parametrize("amplitude", [1e-4, 2.5e-3])
def test_sine_at_fref_comes_back_with_dc_and_harmonic(amplitude):
    time = uneven_time(12 * PERIOD, points=12001)
    values = ripple(time, amplitude, harmonic=3 * amplitude)
    found = spur.fourier_component(time, values, REF, 2 * PERIOD, 10 * PERIOD)
    assert found == pytest.approx(amplitude, rel=0.01)


def test_a_drift_does_not_leak_into_the_sum():
    time = uneven_time(10 * PERIOD, points=10001)
    values = ripple(time, 3e-4, drift=2e5)       # 0.8 mV a cycle, larger than the ripple
    found = spur.fourier_component(time, values, REF, 1 * PERIOD, 9 * PERIOD)
    assert found == pytest.approx(3e-4, rel=0.01)


def test_the_harmonic_alone_gives_no_fundamental():
    time = uneven_time(6 * PERIOD, points=6001)
    values = ripple(time, 0.0, harmonic=1e-3)
    assert spur.fourier_component(time, values, REF, PERIOD, 5 * PERIOD) < 1e-6


def test_a_window_of_no_whole_periods_fails():
    time = uneven_time(8 * PERIOD)
    values = ripple(time, 1e-3)
    with pytest.raises(measure.MeasureError, match="whole"):
        spur.fourier_component(time, values, REF, PERIOD, 4.5 * PERIOD)


def test_a_window_of_one_period_fails():
    time = uneven_time(4 * PERIOD)
    with pytest.raises(measure.MeasureError, match="two periods"):
        spur.fourier_component(time, ripple(time, 1e-3), REF, PERIOD, 2 * PERIOD)


def test_a_window_past_the_record_fails():
    time = uneven_time(4 * PERIOD)
    with pytest.raises(measure.MeasureError, match="outside"):
        spur.fourier_component(time, ripple(time, 1e-3), REF, 2 * PERIOD, 6 * PERIOD)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_a_garbled_record_fails(damage):
    time = uneven_time(6 * PERIOD)
    values = ripple(time, 1e-3)
    if damage == "nan":
        values[100] = np.nan
    elif damage == "short":
        values = values[:-1]
    else:
        time[200], time[201] = time[201], time[200]
    with pytest.raises(measure.MeasureError):
        spur.fourier_component(time, values, REF, PERIOD, 5 * PERIOD)


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "spur_wave", spur.WAVE)


def test_a_wave_file_of_other_vectors_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_good.txt", spur.WAVE)


# Charge per cycle

def test_charge_of_a_pulse_train():
    # 100 uA for 10 ps each cycle on top of a 20 nA leak: 1 fC less 80 aC
    time = np.sort(np.concatenate([uneven_time(8 * PERIOD, points=4001),
                                   [k * PERIOD + edge for k in range(8) for edge in (1e-9, 1.01e-9)]]))
    phase = np.mod(time, PERIOD)
    current = np.where((phase >= 1e-9) & (phase <= 1.01e-9), 100e-6, 0.0) - 20e-9
    found = spur.charge_per_cycle(time, current, 0.5 * PERIOD, 6.5 * PERIOD, REF)
    assert found == pytest.approx(1e-15 - 80e-18, rel=0.01)


def test_charge_over_no_whole_cycles_fails():
    time = uneven_time(4 * PERIOD)
    with pytest.raises(measure.MeasureError, match="whole"):
        spur.charge_per_cycle(time, np.zeros_like(time), 0.0, 2.5 * PERIOD, REF)


# Static offset search

def pump_curve(zero, slope=90e-6, bend=0.0):
    """Net charge per cycle against the fb offset, zero at zero, with a slight bend."""
    def charge_at(offset):
        charge = slope * (offset - zero) + bend * (offset - zero) ** 2
        return charge, {"offset": offset}
    return charge_at


@pytest.mark.parametrize("zero", [9.6e-12, 1.4e-12, -3.2e-12])
def test_search_finds_the_zero_of_a_straight_curve(zero):
    offset, charge, slope, result = spur.find_offset(pump_curve(zero))
    assert offset == pytest.approx(zero, abs=0.01e-12)
    assert slope == pytest.approx(90e-6, rel=1e-6)
    assert result["offset"] == offset


def test_search_finds_the_zero_of_a_bent_curve():
    offset, charge, slope, result = spur.find_offset(pump_curve(6e-12, bend=3e6))
    assert offset == pytest.approx(6e-12, abs=0.1e-12)
    assert abs(charge) <= slope * spur.TOLERANCE


def test_search_stops_when_a_lag_takes_charge_away():
    with pytest.raises(measure.MeasureError, match="slope"):
        spur.find_offset(pump_curve(2e-12, slope=-90e-6))


def test_search_stops_on_a_dead_pump():
    with pytest.raises(measure.MeasureError, match="slope"):
        spur.find_offset(lambda offset: (-1e-16, None))


def test_search_stops_on_a_curve_that_jumps_across_zero():
    jump = lambda offset: (90e-6 * (offset - 3e-12) + math.copysign(50e-18, offset - 3e-12), None)
    with pytest.raises(measure.MeasureError, match="left"):
        spur.find_offset(jump)


def test_search_stops_on_a_charge_that_is_not_a_number():
    with pytest.raises(measure.MeasureError):
        spur.find_offset(lambda offset: (float("nan"), None))


def test_search_reaches_a_zero_far_into_the_cycle():
    offset, charge, slope, result = spur.find_offset(pump_curve(2.6e-9, slope=40e-6, bend=2e3))
    assert offset == pytest.approx(2.6e-9, abs=0.1e-12)


def test_search_tries_the_guessed_slope_second():
    tried = []

    def charge_at(offset):
        tried.append(offset)
        return 90e-6 * (offset - 5e-12), None
    spur.find_offset(charge_at, guess=50e-6)
    assert tried[:2] == pytest.approx([0.0, 9e-12], abs=1e-18)


def test_search_brackets_a_curve_that_flattens_past_the_zero():
    flat = lambda offset: (min(60e-6 * (offset - 1.8e-9), 10e-15), None)
    offset, charge, slope, result = spur.find_offset(flat, runs=8)
    assert offset == pytest.approx(1.8e-9, abs=0.2e-12)


def test_search_stops_when_the_bracket_falls():
    def turning(offset):
        if offset < 0:
            return 10e-18, None
        return (-100e-18 + 25e-6 * offset if offset <= 3e-12 else -80e-18), None
    with pytest.raises(measure.MeasureError, match="falls as fb lags"):
        spur.find_offset(turning)
