"""Tests of the idle bench figures."""

import math

import numpy as np
import pytest

from measure import idle, power
from measure.wrdata import MeasureError


def columns(idle_amps=-0.0002, on_amps=-0.1, drain_peak=5.5, worst_unit=7):
    """Return a run with a quiet idle window and a carrier from 10 ns."""
    time = np.linspace(0, 25e-9, 25000)
    started = time >= 10e-9
    phase = 2 * math.pi * power.CARRIER * time
    swing = np.where(started, np.sin(phase), 0.0)
    data = {
        "time": time,
        "i(vdr)": np.where(started, on_amps, idle_amps),
        "v(xdut.arr_drain)": 1.8 + (drain_peak - 1.8) * swing,
        "v(xdut.arr_vss)": np.zeros_like(time),
    }
    for unit, name in enumerate(power.unit_nodes(), start=1):
        top = 1.7 if unit == worst_unit else 1.4
        data[name] = top * np.clip(swing, 0, None)
    return data


def test_idle_current_is_taken_before_the_carrier():
    result = idle.figures(columns(idle_amps=-0.0002, on_amps=-0.1))
    assert result["idle_drain_ma"] == pytest.approx(0.2, rel=1e-6)


def test_current_back_into_the_supply_counts_as_much():
    result = idle.figures(columns(idle_amps=0.003))
    assert result["idle_drain_ma"] == pytest.approx(3, rel=1e-6)


def test_idle_short_shows_up():
    result = idle.figures(columns(idle_amps=-0.5))
    assert result["idle_drain_ma"] == pytest.approx(500, rel=1e-6)


@pytest.mark.parametrize("unit", [2, 14])
def test_start_stress_finds_the_worst_unit(unit):
    result = idle.figures(columns(worst_unit=unit, drain_peak=6.2))
    assert result["start_vds_switch_v"] == pytest.approx(1.7, abs=0.01)
    assert result["start_drain_v"] == pytest.approx(6.2, abs=0.01)


def test_short_run_fails():
    data = columns()
    keep = data["time"] < 9e-9
    with pytest.raises(MeasureError):
        idle.figures({name: values[keep] for name, values in data.items()})
