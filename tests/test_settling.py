"""Tests of the code-settling bench figures."""

import math

import numpy as np
import pytest

from measure import settling
from measure.wrdata import MeasureError

BASE_DBM = 17.4
STEP_DB = 0.115
DIP_DB = -0.12
JUMP_V = 0.012


def decay(time, edge, tau):
    """Return a unit decay from an edge, zero before it."""
    return np.where(time >= edge, np.exp(-np.maximum(time - edge, 0) / tau), 0.0)


def run(tau=6e-9, jump=JUMP_V, stop=settling.STOP):
    """Return a run whose output and rf_drive step at both edges and recover with one time constant."""
    time = np.linspace(0, stop, int(stop * settling.CARRIER * 40))
    on = time >= settling.BRANCH_ON
    off = time >= settling.BRANCH_OFF
    held = on & ~off
    level = (BASE_DBM + STEP_DB * held + DIP_DB * decay(time, settling.BRANCH_ON, tau)
             - DIP_DB * decay(time, settling.BRANCH_OFF, tau))
    amplitude = np.sqrt(2 * settling.LOAD * 1e-3 * 10 ** (level / 10))
    carrier = np.sin(2 * math.pi * settling.CARRIER * time)
    rf_drive = 0.9 + jump * (decay(time, settling.BRANCH_ON, tau) - decay(time, settling.BRANCH_OFF, tau)) + 0.5 * carrier
    return {
        "time": time,
        "v(out)": amplitude * carrier,
        "v(xdut.rf_drive)": rf_drive,
        "v(xdut.arr_vcas)": 2.28 + 0.0005 * held,
        "v(xdut.arr_drain)": 1.6 - 0.002 * held + 3.0 * carrier,
        "v(xdut.xarr.mid1)": 0.81 - 0.07 * held,
    }


def test_figures_of_a_known_recovery():
    result = settling.figures(run())
    first_period = JUMP_V * 6e-9 / settling.PERIOD * (1 - math.exp(-settling.PERIOD / 6e-9))
    assert result["on_rf_drive_jump_mv"] == pytest.approx(first_period * 1e3, rel=0.02)
    assert result["off_rf_drive_jump_mv"] == pytest.approx(-first_period * 1e3, rel=0.02)
    assert result["on_rf_drive_tau_ns"] == pytest.approx(6.0, rel=0.03)
    assert result["off_rf_drive_tau_ns"] == pytest.approx(6.0, rel=0.03)
    assert result["on_step_db"] == pytest.approx(STEP_DB, abs=0.005)
    assert result["off_step_db"] == pytest.approx(-STEP_DB, abs=0.005)
    assert result["on_vcas_shift_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["on_drain_shift_mv"] == pytest.approx(-2.0, abs=0.01)
    assert result["off_drain_shift_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["on_mid1_v"] == pytest.approx(0.74, abs=1e-3)
    assert result["off_mid1_v"] == pytest.approx(0.81, abs=1e-3)


def test_settling_time_follows_the_time_constant():
    # 0.12 dB decaying with tau crosses 0.05 dB at tau ln 2.4, and the last window off it ends a period later
    for tau in (3e-9, 6e-9):
        result = settling.figures(run(tau=tau))
        expected = tau * math.log(0.12 / 0.05) + settling.PERIOD
        assert result["on_settle_ns"] == pytest.approx(expected * 1e9, abs=0.5)
        assert result["off_settle_ns"] == pytest.approx(expected * 1e9, abs=0.5)
        assert result["on_rf_drive_tau_ns"] == pytest.approx(tau * 1e9, rel=0.03)


def test_rf_drive_that_does_not_move_fails():
    with pytest.raises(MeasureError):
        settling.figures(run(jump=0.0))


def test_short_run_fails():
    with pytest.raises(MeasureError):
        settling.figures(run(stop=90e-9))
