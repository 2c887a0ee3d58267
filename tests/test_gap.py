"""Tests of the gap bench figures."""

import math

import numpy as np
import pytest

from measure import gap, power
from measure.wrdata import MeasureError

GAPS = [(30e-9, 2e-9), (44e-9, 4e-9), (60e-9, 6e-9)]


def columns(kicks=None, gaps=GAPS, end=80e-9):
    """Return a run whose rf_drive swings 1.0 +- 0.7 V, flat in each gap.

    kicks maps a gap's length in ns to a rise of the top just after that gap.
    """
    time = np.linspace(0, end, int(end / 2e-12))
    gate = np.ones_like(time)
    drive = 1.0 + 0.7 * np.sin(2 * math.pi * power.CARRIER * time)
    for start, length in gaps:
        inside = (time >= start) & (time < start + length)
        gate[inside] = 0.0
        drive[inside] = 1.0
        kick = (kicks or {}).get(round(length * 1e9))
        if kick:
            after = (time >= start + length) & (time < start + length + 2e-9)
            drive[after] += kick
    return {"time": time, "v(xdut.rf_drive)": drive, "v(gate)": gate}


def test_steady_top_before_the_gaps():
    result = gap.figures(columns())
    assert result["steady_top_v"] == pytest.approx(1.7, abs=0.002)
    assert result["drive_peak_v"] == pytest.approx(1.7, abs=0.002)


def test_each_gap_is_found_with_its_length():
    result = gap.figures(columns())
    assert {"top_gap2_v", "top_gap4_v", "top_gap6_v"} <= set(result)


@pytest.mark.parametrize("worst", [2, 6])
def test_kick_lands_on_its_own_gap(worst):
    other = 6 if worst == 2 else 2
    result = gap.figures(columns(kicks={worst: 0.3, other: 0.1}))
    assert result[f"top_gap{worst}_v"] == pytest.approx(2.0, abs=0.002)
    assert result[f"top_gap{other}_v"] == pytest.approx(1.8, abs=0.002)
    assert result["drive_peak_v"] == pytest.approx(2.0, abs=0.002)


def test_gap_before_the_loop_settles_fails():
    with pytest.raises(MeasureError):
        gap.figures(columns(gaps=[(10e-9, 2e-9)]))


def test_run_ending_in_a_gap_fails():
    with pytest.raises(MeasureError):
        gap.figures(columns(gaps=[(30e-9, 2e-9), (78e-9, 4e-9)], end=80e-9))


def test_gate_that_never_closes_fails():
    with pytest.raises(MeasureError):
        gap.figures(columns(gaps=[]))
