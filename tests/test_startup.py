"""Tests of the start-up bench figures."""

import math

import numpy as np
import pytest

from measure import power, startup
from measure.wrdata import MeasureError

SUPPLIES = {"vdd": 1.8, "vdr": 1.8, "vb": 3.3}


def columns(early_top=2.4, late_top=1.85, amplitude=2.0):
    """Return a run whose drive peaks at early_top before 20 ns and settles to late_top."""
    time = np.linspace(0, 60e-9, 60000)
    phase = 2 * math.pi * power.CARRIER * time
    top = np.where(time < 20e-9, early_top, late_top)
    data = {
        "time": time,
        "v(out)": amplitude * np.sin(phase),
        "v(xdut.arr_drain)": 1.8 + 3.0 * np.sin(phase),
        "v(xdut.arr_vss)": np.zeros_like(time),
        "v(xdut.arr_vcas)": np.full_like(time, 2.1),
        "v(xdut.rf_drive)": 1.0 + (top - 1.0) * np.sin(phase),
        "i(vdd)": np.full_like(time, -0.010),
        "i(vdr)": np.full_like(time, -0.100),
        "i(vb)": np.full_like(time, -20e-6),
        "i(vchain)": np.full_like(time, 0.020),
    }
    for unit in range(1, power.UNITS + 1):
        data[f"v(xdut.xarr.mid{unit})"] = 0.6 * (1 + np.sin(phase))
    return data


def test_settled_window_and_whole_run_peak():
    # 2 V into 50 ohm is 16.02 dBm; the settled top 1.85 V and low 0.15 V, the early peak 2.4 V
    result = startup.figures(columns(), SUPPLIES)
    assert result["pout_dbm"] == pytest.approx(16.02, abs=0.02)
    assert result["rf_drive_top_v"] == pytest.approx(1.85, abs=0.005)
    assert result["rf_drive_low_v"] == pytest.approx(0.15, abs=0.005)
    assert result["drive_peak_v"] == pytest.approx(2.4, abs=0.005)


def test_late_rise_is_seen():
    # a run that rises late, the reverse of a settling one, reads the late top
    result = startup.figures(columns(early_top=1.5, late_top=1.9), SUPPLIES)
    assert result["rf_drive_top_v"] == pytest.approx(1.9, abs=0.005)
    assert result["drive_peak_v"] == pytest.approx(1.9, abs=0.005)


def test_missing_column_fails(monkeypatch, tmp_path):
    data = columns()
    del data["v(xdut.rf_drive)"]
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(tmp_path / "startup.txt", table[::50], header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDRAIN", "1.8")
    monkeypatch.setenv("SIGNOFF_VBIAS", "3.3")
    with pytest.raises(MeasureError):
        startup.main()
