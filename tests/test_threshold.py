"""Tests of the threshold bench figures."""

import numpy as np
import pytest

from measure import threshold, wrdata
from measure.wrdata import MeasureError

VDD = 1.8

# the deck's level, in dBm
PROFILE = [(0, -100), (20e-9, -100), (20.01e-9, 0), (40e-9, 0), (40.01e-9, -100), (55e-9, -100),
           (55.01e-9, -24), (107.5e-9, -3), (160e-9, -24), (265e-9, -3), (370e-9, -24)]


def detector(time, level, on, off, rise_delay, fall_delay):
    """Return a comparator with hysteresis that switches a fixed delay after its level crosses."""
    state = False
    wanted = np.zeros_like(time, dtype=bool)
    for index, value in enumerate(level):
        if not state and value > on:
            state = True
        elif state and value < off:
            state = False
        wanted[index] = state
    # move each rise and each fall by its own delay
    output = np.zeros_like(time)
    edges = np.flatnonzero(wanted[1:] != wanted[:-1]) + 1
    for edge in edges:
        delay = rise_delay if wanted[edge] else fall_delay
        output[time >= time[edge] + delay] = VDD if wanted[edge] else 0.0
    return output


def columns(run=(-8.0, -11.0, 2e-9, 5e-9), seen=(-12.0, -13.0, 0.5e-9, 1e-9), profile=PROFILE):
    """Return a run of the deck with two detectors of known thresholds and delays."""
    time = np.arange(0, profile[-1][0], 10e-12)
    level = np.interp(time, *zip(*profile))
    return {
        "time": time,
        "v(dbm)": level,
        "v(xdrv.run)": detector(time, level, *run),
        "v(xdrv.seen)": detector(time, level, *seen),
    }


def test_known_thresholds_after_the_lag_correction():
    result = threshold.figures(columns(), VDD)
    assert result["run_on_dbm"] == pytest.approx(-8.0, abs=0.03)
    assert result["run_off_dbm"] == pytest.approx(-11.0, abs=0.03)
    assert result["seen_on_dbm"] == pytest.approx(-12.0, abs=0.03)
    assert result["seen_off_dbm"] == pytest.approx(-13.0, abs=0.03)
    assert result["run_hysteresis_db"] == pytest.approx(3.0, abs=0.05)
    assert result["seen_margin_db"] == pytest.approx(1.0, abs=0.05)
    assert result["seen_lead_db"] == pytest.approx(4.0, abs=0.05)


def test_lag_is_the_slow_ramp_times_the_longest_delay():
    # 5 ns at 0.2 dB/ns
    assert threshold.figures(columns(), VDD)["lag_db"] == pytest.approx(1.0, abs=0.03)


def test_uncorrected_thresholds_would_be_caught():
    # without the correction the slow ramp alone reads 0.4 dB high for a 2 ns rise
    slow_only = -8.0 + 0.2e9 * 2e-9
    assert abs(threshold.figures(columns(), VDD)["run_on_dbm"] - slow_only) > 0.3


def test_start_and_decay_are_not_swapped():
    result = threshold.figures(columns(), VDD)
    assert result["run_start_ns"] == pytest.approx(2.0, abs=0.05)
    assert result["run_decay_ns"] == pytest.approx(5.0, abs=0.05)


def test_seen_above_run_gives_a_negative_margin():
    result = threshold.figures(columns(seen=(-7.0, -9.0, 0.5e-9, 1e-9)), VDD)
    assert result["seen_margin_db"] == pytest.approx(-4.0, abs=0.05)
    assert result["seen_lead_db"] == pytest.approx(-1.0, abs=0.05)


@pytest.mark.parametrize("run_fall, seen_fall, longest", [(5e-9, 1e-9, 5e-9), (1e-9, 6e-9, 6e-9)])
def test_lag_takes_the_longer_delay_in_either_detector(run_fall, seen_fall, longest):
    data = columns(run=(-8.0, -11.0, 2e-9, run_fall), seen=(-12.0, -13.0, 0.5e-9, seen_fall))
    assert threshold.figures(data, VDD)["lag_db"] == pytest.approx(0.2e9 * longest, abs=0.03)


def test_idle_output_is_reported():
    data = columns()
    idle = (data["time"] > 16e-9) & (data["time"] < 18e-9)
    data["v(xdrv.run)"] = np.where(idle, 0.7, data["v(xdrv.run)"])
    data["v(xdrv.seen)"] = np.where(idle, -0.02, data["v(xdrv.seen)"])
    result = threshold.figures(data, VDD)
    assert result["run_idle_mv"] == pytest.approx(700)
    assert result["seen_idle_mv"] == pytest.approx(20)


def test_chatter_is_counted_and_the_last_edge_taken():
    data = columns()
    time, level = data["time"], data["v(dbm)"]
    # a short pulse on the slow rising ramp, 0.6 dB under the real turn-on
    slow_up = (time > 160e-9) & (time < 265e-9)
    pulse = slow_up & (level > -8.6) & (level < -8.5)
    data["v(xdrv.run)"] = np.where(pulse, VDD, data["v(xdrv.run)"])
    result = threshold.figures(data, VDD)
    assert result["run_extra_edges"] == 2
    assert result["run_on_dbm"] == pytest.approx(-8.0, abs=0.03)


def test_run_that_never_turns_on_fails():
    data = columns(run=(1.0, -11.0, 2e-9, 5e-9))
    with pytest.raises(MeasureError):
        threshold.figures(data, VDD)


def test_run_that_never_turns_off_fails():
    data = columns(run=(-8.0, -30.0, 2e-9, 5e-9))
    with pytest.raises(MeasureError):
        threshold.figures(data, VDD)


def test_one_triangle_fails():
    data = columns(profile=PROFILE[:-2])
    with pytest.raises(MeasureError):
        threshold.figures(data, VDD)


def test_triangles_at_one_rate_fail():
    profile = PROFILE[:-2] + [(212.5e-9, -3), (265e-9, -24)]
    with pytest.raises(MeasureError):
        threshold.figures(columns(profile=profile), VDD)


def test_run_with_a_carrier_from_the_start_fails():
    profile = [(0, -10)] + PROFILE[1:]
    with pytest.raises(MeasureError):
        threshold.figures(columns(profile=profile), VDD)


def test_missing_column_fails():
    data = columns()
    del data["v(xdrv.seen)"]
    with pytest.raises(KeyError):
        threshold.figures(data, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        wrdata.read(str(tmp_path / "threshold.txt"), ["time", "v(dbm)"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "threshold.txt"
    path.write_text("time v(dbm) v(xdrv.run) v(xdrv.seen)\n0 -100 0 0\n1e-12 -100 0.0 nan?\n")
    with pytest.raises(MeasureError):
        wrdata.read(str(path), ["time", "v(dbm)"])


def test_main_without_the_corner_supply_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as error:
        wrdata.main(threshold.main)
    assert error.value.code == 1
