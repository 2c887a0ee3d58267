"""Tests of the drive path's delay, edge and duty measurements."""

import math

import numpy as np
import pytest

from measure import drivepath
from measure.wrdata import MeasureError

CARRIER = 2267.52e6
RIPPLE = 22.6752e6
START = 12e-9


def modulated(delay_peak, ripple_phase=0.0, stop=60e-9, points=120000, amplitude=1.0, am=0.0):
    """Return a carrier whose delay follows delay_peak sin(2 pi RIPPLE t + ripple_phase)."""
    time = np.linspace(0, stop, points)
    ripple = np.sin(2 * math.pi * RIPPLE * time + ripple_phase)
    delay = delay_peak * ripple
    value = amplitude * (1 + am * ripple) * np.sin(2 * math.pi * CARRIER * (time - delay))
    return time, value


def test_delay_of_known_modulation():
    time, value = modulated(2e-12)
    result = drivepath.delay_modulation(time, value, CARRIER, RIPPLE, START)
    assert result.real == pytest.approx(2e-12, rel=0.02)
    assert abs(result.imag) < 0.05e-12


def test_earlier_carrier_reads_negative():
    time, value = modulated(-2e-12)
    assert drivepath.delay_modulation(time, value, CARRIER, RIPPLE, START).real == pytest.approx(-2e-12, rel=0.02)


def test_delay_in_quadrature_reads_imaginary():
    time, value = modulated(1e-12, ripple_phase=math.pi / 2)
    result = drivepath.delay_modulation(time, value, CARRIER, RIPPLE, START)
    assert abs(result) == pytest.approx(1e-12, rel=0.02)
    assert abs(result.real) < 0.05e-12


def test_amplitude_modulation_index():
    time, value = modulated(0.0, am=0.02)
    assert drivepath.amplitude_modulation(time, value, CARRIER, RIPPLE, START) == pytest.approx(0.02, rel=0.02)


def test_sideband_of_index():
    assert drivepath.sideband_dbc(0.02) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasureError):
        drivepath.sideband_dbc(0.0)


def test_ripple_not_whole_carrier_periods_fails():
    time, value = modulated(1e-12)
    with pytest.raises(MeasureError):
        drivepath.delay_modulation(time, value, CARRIER, RIPPLE * 1.01, START)


def test_run_too_short_fails():
    time, value = modulated(1e-12, stop=40e-9, points=80000)
    with pytest.raises(MeasureError):
        drivepath.delay_modulation(time, value, CARRIER, RIPPLE, START)


def trapezoid(rise, fall, duty, high=1.8, periods=40):
    """Return a gate waveform with linear edges, the given duty at half height."""
    period = 1 / CARRIER
    time = np.linspace(0, periods * period, periods * 2000)
    phase = (time % period) / period
    on = duty * period
    # the edges are centred on the half-height crossings
    t = phase * period
    value = np.where(t < on - fall / 2, high, 0.0)
    value = np.where(t < rise / 2, high * (0.5 + t / rise), value)
    value = np.where((t >= on - fall / 2) & (t < on + fall / 2), high * (0.5 - (t - on) / fall), value)
    value = np.where(t >= period - rise / 2, high * (0.5 + (t - period) / rise), value)
    return time, value


def test_edges_and_duty_of_known_gate():
    time, value = trapezoid(rise=50e-12, fall=25e-12, duty=0.45)
    rise, fall, duty = drivepath.edges(time, value, 1.8, CARRIER, 5 / CARRIER, 20)
    assert rise == pytest.approx(0.8 * 50e-12, rel=0.03)
    assert fall == pytest.approx(0.8 * 25e-12, rel=0.03)
    assert duty == pytest.approx(0.45, abs=0.005)


def test_rise_and_fall_are_not_swapped():
    time, value = trapezoid(rise=25e-12, fall=50e-12, duty=0.55)
    rise, fall, duty = drivepath.edges(time, value, 1.8, CARRIER, 5 / CARRIER, 20)
    assert rise == pytest.approx(0.8 * 25e-12, rel=0.03)
    assert fall == pytest.approx(0.8 * 50e-12, rel=0.03)
    assert duty == pytest.approx(0.55, abs=0.005)


def test_gate_that_never_swings_fails():
    time, value = trapezoid(rise=25e-12, fall=50e-12, duty=0.5)
    with pytest.raises(MeasureError):
        drivepath.edges(time, 0.3 * value, 1.8, CARRIER, 5 / CARRIER, 20)
