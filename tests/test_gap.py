"""Tests of the gap bench figures."""

import math

import numpy as np
import pytest

from measure import gap, power
from measure import wrdata
from measure.wrdata import MeasureError

GAPS = [(30e-9, 2e-9), (44e-9, 4e-9), (60e-9, 6e-9)]


def columns(kicks=None, gaps=GAPS, end=80e-9, rings=None):
    """Return a run whose rf_drive swings 1.0 +- 0.7 V, flat in each gap.

    The drain swings from 0.1 to 3.1 V over a source 0.1 V above vss, and every
    unit's middle node from 0 to 1.2 V over the source. kicks maps a gap's length
    in ns to a rise of the top just after that gap, and rings maps it to a unit and
    a rise of the drain just after that gap, with that unit's middle node held at
    the source.
    """
    time = np.linspace(0, end, int(end / 2e-12))
    gate = np.ones_like(time)
    phase = 2 * math.pi * power.CARRIER * time
    drive = 1.0 + 0.7 * np.sin(phase)
    source = np.full_like(time, 0.1)
    drain = 0.1 + 3.0 * np.clip(np.sin(phase), 0, None)
    middles = {name: source + 1.2 * np.clip(np.sin(phase), 0, None) for name in power.unit_nodes()}
    for start, length in gaps:
        inside = (time >= start) & (time < start + length)
        after = (time >= start + length) & (time < start + length + 2e-9)
        gate[inside] = 0.0
        drive[inside] = 1.0
        kick = (kicks or {}).get(round(length * 1e9))
        if kick:
            drive[after] += kick
        ring = (rings or {}).get(round(length * 1e9))
        if ring:
            unit, rise = ring
            drain[after] += rise
            middles[power.unit_nodes()[unit - 1]][after] = 0.1
    data = {"time": time, "v(xdut.rf_drive)": drive, "v(gate)": gate,
            "v(xdut.arr_drain)": drain, "v(xdut.arr_vss)": source}
    data.update(middles)
    return data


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


def test_stress_of_a_steady_run():
    result = gap.figures(columns())
    assert result["steady_vds_cascode_v"] == pytest.approx(1.8, abs=0.002)
    assert result["vds_cascode_v"] == pytest.approx(1.8, abs=0.002)
    assert result["vds_switch_v"] == pytest.approx(1.2, abs=0.002)
    assert result["drain_peak_v"] == pytest.approx(3.1, abs=0.002)


@pytest.mark.parametrize("worst", [2, 6])
def test_ring_lands_on_its_own_gap_and_unit(worst):
    other = 6 if worst == 2 else 2
    result = gap.figures(columns(rings={worst: (12, 2.0), other: (3, 1.0)}))
    # the held unit's cascode carries the whole drain, 3.1 V and the ring, over the source
    assert result[f"vds_cascode_gap{worst}_v"] == pytest.approx(5.0, abs=0.002)
    assert result[f"vds_cascode_gap{other}_v"] == pytest.approx(4.0, abs=0.002)
    assert result["vds_cascode_gap4_v"] == pytest.approx(1.8, abs=0.002)
    assert result["vds_cascode_v"] == pytest.approx(5.0, abs=0.002)
    assert result["drain_peak_v"] == pytest.approx(5.1, abs=0.002)
    assert result["steady_vds_cascode_v"] == pytest.approx(1.8, abs=0.002)


def test_file_without_a_unit_fails(tmp_path, monkeypatch):
    data = columns(end=40e-9, gaps=[(30e-9, 2e-9)])
    del data[power.unit_nodes()[6]]
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(tmp_path / "gap.txt", table, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wrdata.main(gap.main)
    assert stop.value.code == 1
