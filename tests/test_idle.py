"""Tests of the idle bench figures."""

import math

import numpy as np
import pytest

from measure import idle, power
from measure.wrdata import MeasureError

VDD = 1.8


def columns(idle_amps=-0.0002, on_amps=-0.1, drain_peak=5.5, worst_unit=7, drive_bias=1.0,
            drive_swing=0.8, drive_kick_at=None):
    """Return a run with a quiet idle window and a carrier from 10 ns.

    rf_drive swings about its bias once the carrier starts, 0.3 V higher for one period from
    drive_kick_at when that is given.
    """
    time = np.linspace(0, 40e-9, 40000)
    started = time >= 10e-9
    phase = 2 * math.pi * power.CARRIER * time
    swing = np.where(started, np.sin(phase), 0.0)
    data = {
        "time": time,
        "i(vdr)": np.where(started, on_amps, idle_amps),
        "v(xdut.arr_drain)": 1.8 + (drain_peak - 1.8) * swing,
        "v(xdut.arr_vss)": np.zeros_like(time),
    }
    drive = drive_bias + drive_swing * swing
    if drive_kick_at is not None:
        kick = (time >= drive_kick_at) & (time < drive_kick_at + 1 / power.CARRIER)
        drive = drive + 0.3 * kick
    data["v(xdut.rf_drive)"] = drive
    for unit, name in enumerate(power.unit_nodes(), start=1):
        top = 1.7 if unit == worst_unit else 1.4
        data[name] = top * np.clip(swing, 0, None)
    return data


def test_idle_current_is_taken_before_the_carrier():
    result = idle.figures(columns(idle_amps=-0.0002, on_amps=-0.1), VDD)
    assert result["idle_drain_ma"] == pytest.approx(0.2, rel=1e-6)


def test_current_back_into_the_supply_counts_as_much():
    result = idle.figures(columns(idle_amps=0.003), VDD)
    assert result["idle_drain_ma"] == pytest.approx(3, rel=1e-6)


def test_idle_short_shows_up():
    result = idle.figures(columns(idle_amps=-0.5), VDD)
    assert result["idle_drain_ma"] == pytest.approx(500, rel=1e-6)


@pytest.mark.parametrize("unit", [2, 14])
def test_start_stress_finds_the_worst_unit(unit):
    result = idle.figures(columns(worst_unit=unit, drain_peak=6.2), VDD)
    assert result["start_vds_switch_v"] == pytest.approx(1.7, abs=0.01)
    assert result["start_drain_v"] == pytest.approx(6.2, abs=0.01)


def test_short_run_fails():
    data = columns()
    keep = data["time"] < 9e-9
    with pytest.raises(MeasureError):
        idle.figures({name: values[keep] for name, values in data.items()}, VDD)


def test_run_cut_before_the_start_is_over_fails():
    data = columns()
    keep = data["time"] < 25e-9
    with pytest.raises(MeasureError):
        idle.figures({name: values[keep] for name, values in data.items()}, VDD)


def test_drive_peak_at_the_start():
    result = idle.figures(columns(drive_bias=1.0, drive_swing=0.8), VDD)
    assert result["start_drive_peak_v"] == pytest.approx(1.8, abs=0.005)
    assert result["start_drive_low_v"] == pytest.approx(1.6, abs=0.005)


def test_drive_peak_against_vdd_takes_the_low_side():
    # a low bias puts the larger stress on the NOR's p-side input, against vdd
    result = idle.figures(columns(drive_bias=0.5, drive_swing=0.8), VDD)
    assert result["start_drive_peak_v"] == pytest.approx(1.3, abs=0.005)
    assert result["start_drive_low_v"] == pytest.approx(2.1, abs=0.005)


@pytest.mark.parametrize("at", [11e-9, 22e-9, 36e-9])
def test_drive_overshoot_anywhere_in_the_start_is_caught(at):
    result = idle.figures(columns(drive_kick_at=at), VDD)
    assert result["start_drive_peak_v"] == pytest.approx(2.1, abs=0.01)


def test_drive_before_the_carrier_is_not_counted():
    data = columns()
    data["v(xdut.rf_drive)"] = np.where(data["time"] < 9e-9, 3.0, data["v(xdut.rf_drive)"])
    assert idle.figures(data, VDD)["start_drive_peak_v"] == pytest.approx(1.8, abs=0.005)


def test_missing_drive_column_fails():
    data = columns()
    del data["v(xdut.rf_drive)"]
    with pytest.raises(KeyError):
        idle.figures(data, VDD)
