"""Carrier delay, edges and duty of the drive path's nodes under supply ripple."""

import math

import numpy as np

from measure import spectrum
from measure.wrdata import MeasureError


def period_phases(time, value, carrier, start, count):
    """Return the unwrapped phase of the carrier fundamental in each of count whole periods."""
    period = 1.0 / carrier
    phases = [np.angle(spectrum.tone(time, value, carrier, start + k * period, period)) for k in range(count)]
    return np.unwrap(phases)


def delay_modulation(time, value, carrier, ripple, start):
    """Return the complex amplitude of the node's carrier delay at the ripple frequency, in s.

    The carrier's phase is read by I/Q over each whole carrier period of one ripple
    period from start. A later carrier is a positive delay. The result is referenced
    to sin(2 pi ripple t), so a delay that rises with a supply of that phase is real
    and positive.
    """
    count = carrier / ripple
    if abs(count - round(count)) > 1e-6 or round(count) < 4:
        raise MeasureError("the ripple period is not a whole number of carrier periods")
    count = int(round(count))
    delay = -period_phases(time, value, carrier, start, count) / (2 * math.pi * carrier)
    centres = start + (np.arange(count) + 0.5) / carrier
    return 2.0 * np.mean((delay - np.mean(delay)) * np.exp(-2j * math.pi * ripple * centres)) * 1j


def amplitude_modulation(time, value, carrier, ripple, start):
    """Return the carrier's amplitude modulation index at the ripple frequency."""
    count = int(round(carrier / ripple))
    period = 1.0 / carrier
    amplitudes = np.array([abs(spectrum.tone(time, value, carrier, start + k * period, period))
                           for k in range(count)])
    if not np.mean(amplitudes) > 0:
        raise MeasureError("no carrier")
    centres = start + (np.arange(count) + 0.5) * period
    return abs(2.0 * np.mean(amplitudes * np.exp(-2j * math.pi * ripple * centres))) / np.mean(amplitudes)


def sideband_dbc(index):
    """Return the sideband of a small modulation index, in dBc."""
    if not index > 0:
        raise MeasureError("no modulation")
    return 20.0 * math.log10(index / 2.0)


def edges(time, value, high, carrier, start, periods):
    """Return the mean 10-90 % rise and fall times and the duty at half of high.

    The node is taken to swing from 0 to high, as a switch gate does.
    """
    count = int(round(periods)) * 256
    grid = start + (periods / carrier) * np.arange(count) / count
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("edge window is outside the run")
    samples = np.interp(grid, time, value)
    if np.max(samples) < 0.9 * high or np.min(samples) > 0.1 * high:
        raise MeasureError("the node does not swing from 10 to 90 % of its supply")
    step = grid[1] - grid[0]

    # time each crossing by interpolation between samples
    def crossings(level, rising):
        above = samples > level
        index = np.nonzero(above[1:] != above[:-1])[0]
        index = index[above[index + 1] == rising]
        fraction = (level - samples[index]) / (samples[index + 1] - samples[index])
        return grid[index] + fraction * step

    low_up, high_up = crossings(0.1 * high, True), crossings(0.9 * high, True)
    high_down, low_down = crossings(0.9 * high, False), crossings(0.1 * high, False)
    rise = [high_up[high_up > t][0] - t for t in low_up if np.any(high_up > t)]
    fall = [low_down[low_down > t][0] - t for t in high_down if np.any(low_down > t)]
    if not rise or not fall:
        raise MeasureError("no whole edge in the window")
    return float(np.mean(rise)), float(np.mean(fall)), float(np.mean(samples > 0.5 * high))
