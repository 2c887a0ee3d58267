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
