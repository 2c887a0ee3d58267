"""Tests of the swing loop's step figures."""

import math

import numpy as np
import pytest

from measure import loopstep
from measure.wrdata import MeasureError

PERIOD = 1 / loopstep.CARRIER


def drive(top_of_time, stop=95e-9):
    """Return a carrier of 1 V mean whose top follows top_of_time."""
    time = np.linspace(0, stop, int(stop / PERIOD) * 200)
    top = top_of_time(time)
    return time, 1.0 + (top - 1.0) * np.sin(2 * math.pi * loopstep.CARRIER * time)


def test_first_order_step_has_no_overshoot():
    # top falls by 80 mV with a 2 ns time constant: settles to 10 % in 2 ns * ln 10 = 4.6 ns
    step_at = loopstep.STEP_AT
    time, values = drive(lambda t: np.where(t < step_at, 1.85, 1.85 - 0.08 * (1 - np.exp(-(t - step_at) / 2e-9))))
    result = loopstep.step_figures(time, values)
    assert result["step_mv"] == pytest.approx(-80, abs=0.5)
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert result["settle_ns"] == pytest.approx(4.6, abs=0.5)


@pytest.mark.parametrize("step", [-0.08, 0.05])
def test_overshoot_in_either_direction(step):
    # a square ring: 30 % past the final level for 3 ns right after the step, then settled
    def top(time):
        after = time - loopstep.STEP_AT
        ring = np.where((after >= 0) & (after < 3e-9), 1.3, 1.0)
        return np.where(time < loopstep.STEP_AT, 1.85, 1.85 + step * ring)
    time, values = drive(top)
    result = loopstep.step_figures(time, values)
    assert result["step_mv"] == pytest.approx(1e3 * step, rel=0.01)
    assert result["overshoot_pct"] == pytest.approx(30, abs=1)
    assert result["settle_ns"] == pytest.approx(3, abs=0.5)


def test_ring_the_other_way_is_not_overshoot():
    # falling short of the final level first is undershoot: overshoot stays 0, settling counts it
    def top(time):
        after = time - loopstep.STEP_AT
        ring = np.where((after >= 0) & (after < 6e-9), 0.5, 1.0)
        return np.where(time < loopstep.STEP_AT, 1.85, 1.85 - 0.08 * ring)
    time, values = drive(top)
    result = loopstep.step_figures(time, values)
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert result["settle_ns"] == pytest.approx(6, abs=0.5)


def test_run_too_short_fails():
    time, values = drive(lambda t: np.full_like(t, 1.85), stop=50e-9)
    with pytest.raises(MeasureError):
        loopstep.step_figures(time, values)


def test_no_response_fails():
    time, values = drive(lambda t: np.full_like(t, 1.85))
    with pytest.raises(MeasureError):
        loopstep.step_figures(time, values)


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        loopstep.main()
