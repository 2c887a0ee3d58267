"""Tests of the control bench figures."""

import math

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
