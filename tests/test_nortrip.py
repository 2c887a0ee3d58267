"""Tests of the NOR trip point measurement."""

import numpy as np
import pytest

from measure import nortrip
from measure.wrdata import MeasureError


def inverting(trip, vdd=1.8, gain=20):
    """Return a sweep and an inverting output that crosses half of vdd at trip."""
    rf = np.linspace(0, 2, 2001)
    return rf, vdd / (1 + np.exp(gain * (rf - trip)))


def test_known_trip_point():
    rf, nor = inverting(0.93)
    assert nortrip.trip_point(rf, nor, 1.8) == pytest.approx(0.93, abs=1e-3)


def test_trip_point_follows_the_input():
    rf, nor = inverting(0.6)
    assert nortrip.trip_point(rf, nor, 1.8) == pytest.approx(0.6, abs=1e-3)


def test_rising_output_fails():
    rf, nor = inverting(0.9)
    with pytest.raises(MeasureError):
        nortrip.trip_point(rf, nor[::-1], 1.8)


def test_output_that_never_falls_fails():
    rf = np.linspace(0, 2, 2001)
    with pytest.raises(MeasureError):
        nortrip.trip_point(rf, np.full_like(rf, 1.8), 1.8)
