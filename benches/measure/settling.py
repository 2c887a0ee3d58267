"""Settling after a code change, from the code-settling bench."""

import math
import os

import numpy as np

from measure import control, spectrum, wrdata

CARRIER = control.CARRIER
PERIOD = 1.0 / CARRIER
LOAD = control.LOAD
BRANCH_ON = 30e-9
BRANCH_OFF = 70e-9
STOP = 110e-9
LEVEL_PERIODS = 8
GUARD = 0.1e-9

# rf_drive's recovery is fitted from this long after the edge, while it is still this far off
FIT_FROM = 2e-9
FIT_DOWN_TO = 0.1
LEAST_JUMP = 0.2e-3

COLUMNS = ["time", "v(out)", "v(xdut.rf_drive)", "v(xdut.arr_vcas)", "v(xdut.arr_drain)", "v(xdut.xarr.mid1)"]


def level(columns, name, end):
    """Return a node's mean over the whole periods that end at a moment."""
    return spectrum.mean(columns["time"], columns[name], CARRIER, end - LEVEL_PERIODS * PERIOD, LEVEL_PERIODS)


def power(columns, end):
    """Return the output power over the whole periods that end at a moment, in dBm."""
    duration = LEVEL_PERIODS * PERIOD
    return spectrum.power_dbm(spectrum.tone(columns["time"], columns["v(out)"], CARRIER, end - duration, duration), LOAD)


def recovery(columns, edge, end):
    """Return rf_drive's jump at an edge in volts and its recovery time constant in seconds.

    The node is tracked one carrier period at a time against its level at the end of the hold.
    """
    final = level(columns, "v(xdut.rf_drive)", end)
    starts = np.arange(edge, end - PERIOD, PERIOD)
    deviations = np.array([spectrum.mean(columns["time"], columns["v(xdut.rf_drive)"], CARRIER, start, 1) - final
                           for start in starts])
    early = starts < edge + FIT_FROM
    jump = deviations[early][np.argmax(np.abs(deviations[early]))]
    if abs(jump) < LEAST_JUMP:
        raise wrdata.MeasureError(f"rf_drive moves {jump * 1e3:.3g} mV at the edge at {edge * 1e9:g} ns, too little to fit")
    fitted = (starts >= edge + FIT_FROM) & (np.abs(deviations) > FIT_DOWN_TO * abs(jump)) & (deviations * jump > 0)
    if np.count_nonzero(fitted) < 3:
        raise wrdata.MeasureError(f"rf_drive does not recover from the edge at {edge * 1e9:g} ns in a way that can be fitted")
    slope = np.polyfit(starts[fitted], np.log(np.abs(deviations[fitted])), 1)[0]
    if not slope < 0:
        raise wrdata.MeasureError(f"rf_drive moves away after the edge at {edge * 1e9:g} ns")
    return jump, -1.0 / slope


def edge_figures(columns, edge, end):
    """Return the figures of one edge of branch 0, held until end."""
    end -= GUARD
    before, after = power(columns, edge), power(columns, end)
    hold = end - edge - LEVEL_PERIODS * PERIOD
    jump, time_constant = recovery(columns, edge, end)
    return {
        "step_db": after - before,
        "settle_ns": control.settling_time(columns, 0, after, first=edge, settle=hold) * 1e9,
        "rf_drive_jump_mv": jump * 1e3,
        "rf_drive_tau_ns": time_constant * 1e9,
        "rf_drive_shift_mv": (level(columns, "v(xdut.rf_drive)", end) - level(columns, "v(xdut.rf_drive)", edge)) * 1e3,
        "vcas_shift_mv": (level(columns, "v(xdut.arr_vcas)", end) - level(columns, "v(xdut.arr_vcas)", edge)) * 1e3,
        "drain_shift_mv": (level(columns, "v(xdut.arr_drain)", end) - level(columns, "v(xdut.arr_drain)", edge)) * 1e3,
        "mid1_v": level(columns, "v(xdut.xarr.mid1)", end),
    }


def figures(columns):
    """Return the figures of branch 0 turning on and then off at code 14."""
    if columns["time"][-1] < STOP - 1e-12:
        raise wrdata.MeasureError(f"run ends at {columns['time'][-1] * 1e9:g} ns, before {STOP * 1e9:g} ns")
    result = {}
    for name, edge, end in (("on", BRANCH_ON, BRANCH_OFF), ("off", BRANCH_OFF, STOP)):
        for figure, value in edge_figures(columns, edge, end).items():
            result[f"{name}_{figure}"] = value
    return result


def main():
    """Print the figures of one code-settling run."""
    print("settling: reading settling.txt")
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "settling.txt"), COLUMNS)
    for name, value in figures(columns).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
