"""Drain current without a carrier, and stress as the carrier starts."""

import os

import numpy as np

from measure import power, wrdata

IDLE = (6e-9, 10e-9)
# the carrier's start, to the end of the run, which must cover the loop's whole start
START = (10e-9, 40e-9)


def figures(columns, vdd):
    """Return the idle bench figures from the saved columns and the corner's vdd."""
    time = columns["time"]
    idle = (time >= IDLE[0]) & (time <= IDLE[1])
    start = (time >= START[0]) & (time <= START[1])
    if np.count_nonzero(idle) < 10 or np.count_nonzero(start) < 10:
        raise wrdata.MeasureError("run too short for the idle and start windows")
    if time[-1] < START[1] - 1e-12:
        raise wrdata.MeasureError(f"run ends at {time[-1]:g} s, before the start window's end")
    switch, cascode = power.peak_stress(columns, start)
    drive = columns["v(xdut.rf_drive)"][start]

    # take the magnitude, because a leak of a few nA reads either way as the drain settles
    return {
        "idle_drain_ma": 1e3 * abs(np.mean(columns["i(vdr)"][idle])),
        "start_drain_v": np.max(columns["v(xdut.arr_drain)"][start]),
        "start_vds_switch_v": switch,
        "start_vds_cascode_v": cascode,
        # the NOR's thin RF input against each rail as the carrier starts
        "start_drive_peak_v": np.max(drive),
        "start_drive_low_v": vdd - np.min(drive),
    }


def main():
    """Print the figures of one idle run."""
    print("idle: reading idle.txt")
    vdd = power.supply_voltages()["vdd"]
    names = ["time", "v(xdut.arr_drain)", "v(xdut.arr_vss)", "i(vdr)", "v(xdut.rf_drive)"] + power.unit_nodes()
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "idle.txt"), names)
    for name, value in figures(columns, vdd).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
