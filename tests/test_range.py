"""Tests of the input range figures."""

import math

import numpy as np
import pytest

from measure import power, range as input_range
from measure.wrdata import MeasureError

VDD = 1.62


def columns(amplitude=(10.0, 10.0), end=90e-9, drive_peak_at=None):
    """Return a run whose output amplitude moves linearly from the first value at 40 ns to the second at the end."""
    time = np.linspace(0, end, int(end / 2e-12))
    phase = 2 * math.pi * power.CARRIER * time
    envelope = np.interp(time, [0, 40e-9, end], [amplitude[0], amplitude[0], amplitude[1]])
    drive = 0.85 + 0.8 * np.sin(phase)
    if drive_peak_at is not None:
        drive = drive + 0.2 * ((time >= drive_peak_at) & (time < drive_peak_at + 1e-9))
    data = {"time": time, "v(out)": envelope * np.sin(phase), "v(xdut.rf_drive)": drive,
            "v(xdut.arr_drain)": 1.8 + 3.0 * np.clip(np.sin(phase), 0, None),
            "v(xdut.arr_vss)": np.zeros_like(time)}
    for unit, name in enumerate(power.unit_nodes(), start=1):
        data[name] = (1.5 if unit == 9 else 1.2) * np.clip(np.sin(phase), 0, None)
    return data


def test_power_of_a_known_tone():
    result = input_range.figures(columns(amplitude=(10.0, 10.0)), VDD)
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(100 / 2 / 50 * 1e3), abs=0.01)
    assert result["pout_drift_db"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("final", [9.0, 11.0])
def test_drift_reads_either_way(final):
    result = input_range.figures(columns(amplitude=(10.0, final)), VDD)
    assert result["pout_drift_db"] > 0.1
    assert (result["pout_dbm"] > result["pout_early_dbm"]) == (final > 10.0)


def test_drive_extremes():
    result = input_range.figures(columns(drive_peak_at=20e-9), VDD)
    assert result["top_v"] == pytest.approx(1.65, abs=0.002)
    assert result["low_v"] == pytest.approx(0.05, abs=0.002)
    assert result["drive_peak_v"] == pytest.approx(1.85, abs=0.002)
    assert result["nor_low_v"] == pytest.approx(VDD - 0.05, abs=0.002)


def test_stress_finds_the_worst_unit():
    result = input_range.stress(columns())
    assert result["vds_switch_v"] == pytest.approx(1.5, abs=0.002)
    assert result["drain_v"] == pytest.approx(4.8, abs=0.002)


def test_run_too_short_for_two_windows_fails():
    with pytest.raises(MeasureError):
        input_range.figures(columns(end=15e-9), VDD)
