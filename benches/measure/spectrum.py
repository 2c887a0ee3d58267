"""Tones of a transient waveform by DFT over whole periods."""

import math

import numpy as np

from measure.wrdata import MeasureError

POINTS_PER_PERIOD = 64


def tone(time, value, frequency, start, duration):
    """Return the complex peak amplitude of one frequency over a window.

    The window must hold a whole number of periods of the frequency, so that
    no other tone of the same grid leaks into it.
    """
    cycles = duration * frequency
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"window of {duration:g} s is not whole periods of {frequency:g} Hz")
    if start < time[0] - 1e-15 or start + duration > time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {start + duration:g} s is outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    # resample on a uniform grid, since the simulator steps unevenly
    count = int(round(cycles)) * POINTS_PER_PERIOD
    grid = start + duration * np.arange(count) / count
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def mean(time, value, frequency, start, periods):
    """Return the mean of a waveform over whole periods of one frequency from start."""
    duration = periods / frequency
    if start < time[0] - 1e-15 or start + duration > time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {start + duration:g} s is outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    count = int(round(periods)) * POINTS_PER_PERIOD
    grid = start + duration * np.arange(count) / count
    return float(np.mean(np.interp(grid, time, value)))


def power_dbm(amplitude, resistance):
    """Return the power of a peak amplitude into a resistance, in dBm."""
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    if power <= 0:
        raise MeasureError("no power at the tone")
    return 10.0 * math.log10(power / 1e-3)


def worst_sideband_dbc(time, value, carrier, offset, start, duration):
    """Return the larger of the two sidebands at carrier +- offset, in dBc."""
    main = abs(tone(time, value, carrier, start, duration))
    if main <= 0:
        raise MeasureError("no carrier")
    upper = abs(tone(time, value, carrier + offset, start, duration))
    lower = abs(tone(time, value, carrier - offset, start, duration))
    return 20.0 * math.log10(max(upper, lower, 1e-30) / main)
