"""Block figures of the model bench, from the characterisation runs."""

import math

import numpy as np

from measure import spectrum
from measure.wrdata import MeasureError

from model.decks import CARRIER, LOW_DRAIN_V, PERIOD, WINDOW_PERIODS

UNITS = 15

# A unit should conduct for half of each period.
ON_SHARE = 0.5


def window_mean(columns, name, start, periods=WINDOW_PERIODS):
    """Return the mean of one column over whole carrier periods from start."""
    return spectrum.mean(columns["time"], columns[name], CARRIER, start, periods)


def pulse_fundamental(columns, start):
    """Return the carrier fundamental of the unit's current, held at the drain supply, per its ISAT.

    ISAT is the current's mean over the half period in which the switch should conduct. A
    half-sine pulse gives pi/4, a flat-topped one 2/pi.
    """
    duration = WINDOW_PERIODS * PERIOD
    isat = -window_mean(columns, "i(vdrain_high)", start) / ON_SHARE
    if not isat > 0:
        raise MeasureError("the unit conducts no current")
    return abs(spectrum.tone(columns["time"], columns["i(vdrain_high)"], CARRIER, start, duration)) / isat


def drive(columns, start):
    """Return the bias, the carrier swing and the vdd current of a driver run."""
    duration = WINDOW_PERIODS * PERIOD
    bias = window_mean(columns, "v(xdut.rf_drive)", start)
    swing = abs(spectrum.tone(columns["time"], columns["v(xdut.rf_drive)"], CARRIER, start, duration))
    current = -window_mean(columns, "i(vdd)", start)
    if not swing > 0 or not current > 0:
        raise MeasureError("the driver gives no swing or draws no current")
    return bias, swing, current


def supply_currents(all_off, all_on, start):
    """Return the driver's current, each unit's NOR and taper currents and the bias current.

    all_off and all_on are driver runs with every branch off and on. The NORs draw from
    vdd and the tapers from the drain supply through the meter vchain, whose current
    runs from the supply into the core.
    """
    *_, driver_current = drive(all_off, start)
    *_, total = drive(all_on, start)
    gate_current = (total - driver_current) / UNITS
    chain_current = (window_mean(all_on, "i(vchain)", start) - window_mean(all_off, "i(vchain)", start)) / UNITS
    bias_current = -window_mean(all_on, "i(vb)", start)
    if not gate_current > 0 or not chain_current > 0 or not bias_current > 0:
        raise MeasureError("enabled units draw no NOR or taper current, or the bias stack no current")
    return driver_current, gate_current, chain_current, bias_current


def switch_unit(columns, start, high_drain_v):
    """Return the unit's on-resistance and saturation current.

    Each is taken from the drain current averaged over the half period in which
    the switch should conduct, so a late or slow gate edge reads as a weaker unit.
    """
    low = -window_mean(columns, "i(vdrain_low)", start) / ON_SHARE
    high = -window_mean(columns, "i(vdrain_high)", start) / ON_SHARE
    if not low > 0 or not high > 0:
        raise MeasureError("the unit conducts no current")
    if not high > low:
        raise MeasureError(f"the unit passes less current at {high_drain_v:g} V than at {LOW_DRAIN_V:g} V")
    return LOW_DRAIN_V / low, high


def duty(columns, start, vdd):
    """Return the share of each period in which the switch gate is above half of vdd."""
    time = columns["time"]
    duration = WINDOW_PERIODS * PERIOD
    count = WINDOW_PERIODS * spectrum.POINTS_PER_PERIOD
    grid = start + duration * np.arange(count) / count
    if grid[-1] > time[-1]:
        raise MeasureError("gate window runs past the end of the run")
    return float(np.mean(np.interp(grid, time, columns["v(gate_high)"]) > 0.5 * vdd))


def drain_network(columns):
    """Return the drain impedance magnitude, the drain resistance and the transfer to the load.

    The columns hold one AC point at the carrier, with one ampere into the drain.
    """
    if len(columns["frequency"]) != 1 or abs(columns["frequency"][0] / CARRIER - 1) > 1e-6:
        raise MeasureError("the AC run holds no single point at the carrier")
    drain = complex(columns["drain_re"][0], columns["drain_im"][0])
    out = complex(columns["out_re"][0], columns["out_im"][0])
    if abs(drain) == 0 or not (1 / drain).real > 0:
        raise MeasureError("the drain has no resistive load")
    resistance = 1 / (1 / drain).real
    transfer = abs(out) / abs(drain)
    if not all(math.isfinite(value) for value in (abs(drain), resistance, transfer)):
        raise MeasureError("drain impedance is not finite")
    return abs(drain), resistance, transfer
