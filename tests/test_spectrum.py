"""Tests of the DFT tone measurements."""

import math

import numpy as np
import pytest

from measure import spectrum
from measure.wrdata import MeasureError

CARRIER = 2267.52e6
PERIOD = 1 / CARRIER


def uneven_time(stop, points, seed=1):
    """Return a sorted time axis with uneven steps, as a simulator writes."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


def test_tone_amplitude_of_known_sine():
    time = uneven_time(30 * PERIOD, 30 * 200)
    value = 0.7 + 2.0 * np.sin(2 * math.pi * CARRIER * time + 0.3)
    amplitude = spectrum.tone(time, value, CARRIER, 5 * PERIOD, 20 * PERIOD)
    assert abs(amplitude) == pytest.approx(2.0, rel=2e-3)


def test_power_of_one_volt_into_fifty_ohm_is_ten_dbm():
    assert spectrum.power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert spectrum.power_dbm(2.0, 50.0) == pytest.approx(16.0206, abs=1e-3)


def test_window_of_part_periods_fails():
    time = uneven_time(30 * PERIOD, 3000)
    with pytest.raises(MeasureError):
        spectrum.tone(time, np.sin(2 * math.pi * CARRIER * time), CARRIER, 0.0, 10.5 * PERIOD)


def test_window_beyond_the_run_fails():
    time = uneven_time(10 * PERIOD, 1000)
    with pytest.raises(MeasureError):
        spectrum.tone(time, np.sin(2 * math.pi * CARRIER * time), CARRIER, 5 * PERIOD, 10 * PERIOD)


def test_zero_signal_has_no_power():
    with pytest.raises(MeasureError):
        spectrum.power_dbm(0.0, 50.0)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.03), (0.03, 0.01)])
def test_worse_sideband_is_picked_in_either_order(upper, lower):
    offset = CARRIER / 100
    time = uneven_time(150 * PERIOD, 150 * 100)
    value = (np.cos(2 * math.pi * CARRIER * time)
             + upper * np.cos(2 * math.pi * (CARRIER + offset) * time)
             + lower * np.cos(2 * math.pi * (CARRIER - offset) * time))
    dbc = spectrum.worst_sideband_dbc(time, value, CARRIER, offset, 20 * PERIOD, 100 * PERIOD)
    assert dbc == pytest.approx(20 * math.log10(0.03), abs=0.05)


def test_mean_of_a_tone_on_an_offset():
    time = np.linspace(0, 4e-9, 20001)
    value = 0.3 + np.sin(2 * math.pi * 2267.52e6 * time)
    assert spectrum.mean(time, value, 2267.52e6, 0.5e-9, 4) == pytest.approx(0.3, abs=1e-4)
    assert spectrum.mean(time, 2 * value, 2267.52e6, 0.5e-9, 4) == pytest.approx(0.6, abs=1e-4)


def test_mean_outside_the_run_fails():
    time = np.linspace(0, 4e-9, 2001)
    with pytest.raises(MeasureError):
        spectrum.mean(time, np.ones_like(time), 2267.52e6, 2.5e-9, 4)
