"""Tests of the control bench figures."""

import math
import os
import re

import numpy as np
import pytest

from measure import control
from measure.wrdata import MeasureError


def stepped_output(amplitudes):
    """Return an output that holds each code's amplitude for one code step."""
    stop = control.FIRST_CODE_AT + control.CODES * control.CODE_TIME
    time = np.linspace(0, stop, int(stop * control.CARRIER * 40))
    index = np.clip(((time - control.FIRST_CODE_AT) // control.CODE_TIME).astype(int), 0, 15)
    envelope = np.asarray(amplitudes)[index]
    return {"time": time, "v(out)": envelope * np.sin(2 * math.pi * control.CARRIER * time)}


def test_code_powers_of_known_steps():
    amplitudes = [0.001 * 2 ** (code / 2) for code in range(16)]
    powers = control.code_powers(stepped_output(amplitudes))
    for code in range(16):
        expected = 10 * math.log10(amplitudes[code] ** 2 / 100 / 1e-3)
        assert powers[code] == pytest.approx(expected, abs=0.02)


def test_figures_of_a_rising_code_table():
    powers = [-40.0] + [float(code) for code in range(1, 16)]
    result = control.figures(powers)
    assert result["range_db"] == pytest.approx(14.0)
    assert result["off_db"] == pytest.approx(55.0)
    assert result["nonrising_steps"] == 0
    assert result["min_step_db"] == pytest.approx(1.0)


@pytest.mark.parametrize("dip", [3, 12])
def test_a_falling_step_is_counted_wherever_it_sits(dip):
    powers = [-40.0] + [float(code) for code in range(1, 16)]
    powers[dip] = powers[dip - 1] - 0.5
    result = control.figures(powers)
    assert result["nonrising_steps"] == 1
    assert result["min_step_db"] == pytest.approx(-0.5)
    assert result["min_step_code"] == dip


def test_short_table_fails():
    with pytest.raises(MeasureError):
        control.figures([0.0] * 15)


def stepped_supplies(currents):
    """Return supply currents that hold each code's drain current for one code step."""
    columns = stepped_output([0.5] * 16)
    index = np.clip(((columns["time"] - control.FIRST_CODE_AT) // control.CODE_TIME).astype(int), 0, 15)
    columns["i(vdr)"] = -np.asarray(currents)[index]
    columns["i(vdd)"] = np.full_like(columns["time"], -0.01)
    return columns


def test_dc_power_of_known_steps():
    currents = [0.001 * (code + 1) for code in range(16)]
    dc_powers = control.code_dc_powers(stepped_supplies(currents), {"vdr": 1.8, "vdd": 1.5})
    for code in range(16):
        assert dc_powers[code] == pytest.approx(1.8 * currents[code] * 1e3 + 15.0, rel=1e-3)


def test_pae_of_a_known_code():
    powers = [-40.0] + [20.0] * 15
    dc_powers = [1.0] + [198.0] * 15
    result = control.code_pae(powers, dc_powers)
    assert result["code1_pae_pct"] == pytest.approx(50.0)
    assert "code0_pae_pct" not in result


def test_run_shorter_than_the_codes_fails():
    columns = stepped_supplies([0.01] * 16)
    keep = columns["time"] < control.FIRST_CODE_AT + 15 * control.CODE_TIME
    short = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(MeasureError):
        control.code_dc_powers(short, {"vdr": 1.8})


def test_dead_supply_fails():
    with pytest.raises(MeasureError):
        control.code_pae([0.0] * 16, [10.0] * 15 + [0.0])


def settling_output(final_dbm, offsets_db, time_constant):
    """Return an output whose power starts each code offset from its final level and decays to it."""
    stop = control.FIRST_CODE_AT + control.CODES * control.CODE_TIME
    time = np.linspace(0, stop, int(stop * control.CARRIER * 40))
    index = np.clip(((time - control.FIRST_CODE_AT) // control.CODE_TIME).astype(int), 0, 15)
    since = time - control.FIRST_CODE_AT - index * control.CODE_TIME
    level = np.asarray(final_dbm)[index] + np.asarray(offsets_db)[index] * np.exp(-np.maximum(since, 0) / time_constant)
    amplitude = np.sqrt(2 * control.LOAD * 1e-3 * 10 ** (level / 10))
    return {"time": time, "v(out)": amplitude * np.sin(2 * math.pi * control.CARRIER * time)}


def rising_table():
    return [-40.0] + [float(code) for code in range(1, 16)]


def window_drift(offset_db, time_constant):
    """Return the power of the measuring window less the one before, for a decay from offset_db."""
    window = control.PERIODS / control.CARRIER
    late = control.SETTLE + window / 2
    early = late - window
    return offset_db * (math.exp(-late / time_constant) - math.exp(-early / time_constant))


def test_settled_codes_do_not_drift():
    columns = settling_output(rising_table(), [0.0] * 16, 1e-9)
    drifts = control.code_drifts(columns)
    assert max(abs(drift) for drift in drifts) < 1e-3


@pytest.mark.parametrize("offset", [-0.3, 0.3])
def test_drift_of_a_known_decay(offset):
    offsets = [0.0] * 16
    offsets[9] = offset
    columns = settling_output(rising_table(), offsets, 6e-9)
    drifts = control.code_drifts(columns)
    assert drifts[9] == pytest.approx(window_drift(offset, 6e-9), rel=0.05)
    assert abs(drifts[8]) < 1e-3
    powers = control.code_powers(columns)
    late = control.SETTLE + 0.5 * control.PERIODS / control.CARRIER
    assert powers[9] - powers[8] == pytest.approx(1.0 + offset * math.exp(-late / 6e-9), abs=2e-3)


@pytest.mark.parametrize("large, small", [(5, 11), (11, 5)])
def test_largest_drift_is_reported_wherever_it_sits(large, small):
    offsets = [0.0] * 16
    offsets[large] = -0.4
    offsets[small] = 0.2
    columns = settling_output(rising_table(), offsets, 6e-9)
    result = control.settling(columns, control.code_powers(columns))
    assert result["unsettled_code"] == large
    assert result["unsettled_db"] == pytest.approx(abs(window_drift(-0.4, 6e-9)), rel=0.05)


def test_settling_time_of_a_known_decay():
    # 0.2 dB decaying with 2 ns crosses 0.05 dB at 2.77 ns; the last two-period window off it ends near 3.2 ns
    offsets = [0.0] * 16
    offsets[12] = 0.2
    columns = settling_output(rising_table(), offsets, 2e-9)
    result = control.settling(columns, control.code_powers(columns))
    assert result["settle_code"] == 12
    assert result["settle_ns"] == pytest.approx(3.2, abs=0.45)


def test_settling_time_of_a_clean_step_is_one_period():
    columns = settling_output(rising_table(), [0.0] * 16, 1e-9)
    result = control.settling(columns, control.code_powers(columns))
    assert result["settle_ns"] == pytest.approx(1e9 / control.CARRIER, rel=0.01)


def test_output_that_never_moves_fails():
    columns = settling_output([10.0] * 16, [0.0] * 16, 1e-9)
    with pytest.raises(MeasureError):
        control.settling(columns, control.code_powers(columns))


def test_run_that_stops_inside_the_last_window_fails():
    columns = settling_output(rising_table(), [0.0] * 16, 1e-9)
    keep = columns["time"] < control.FIRST_CODE_AT + 15 * control.CODE_TIME + control.SETTLE + 1e-9
    short = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(MeasureError):
        control.code_drifts(short)


def test_no_room_before_the_measuring_window_fails():
    columns = settling_output(rising_table(), [0.0] * 16, 1e-9)
    with pytest.raises(MeasureError):
        control.code_drifts(columns, settle=1e-9)


def test_deck_holds_the_codes_as_the_measure_expects():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "control.sp")) as handle:
        deck = handle.read()
    parameters = dict(re.findall(r"(\w+)=(\d+(?:\.\d+)?)n\b", re.search(r"(?m)^\.param logic_rise.*$", deck)[0]))
    assert float(parameters["code_time"]) * 1e-9 == pytest.approx(control.CODE_TIME)
    assert float(parameters["first_code"]) * 1e-9 == pytest.approx(control.FIRST_CODE_AT)
    stop = float(re.search(r"(?m)^tran \S+ (\d+(?:\.\d+)?)n", deck)[1]) * 1e-9
    assert stop >= control.FIRST_CODE_AT + 15 * control.CODE_TIME + control.SETTLE + control.PERIODS / control.CARRIER
