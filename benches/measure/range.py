"""Full power and rf_drive's top at the ends of the input range, read once the loop has settled."""

import os
import sys

import numpy as np

from measure import power, spectrum, wrdata

PERIODS = 30
EARLIER = 20e-9


def window_power(time, out, end):
    """Return the output power over the PERIODS whole carrier periods that end at end."""
    duration = PERIODS / power.CARRIER
    start = end - duration
    if start < time[0] or end > time[-1] + 1e-12:
        raise wrdata.MeasureError(f"window {start:g} to {end:g} s lies outside the run")
    return spectrum.power_dbm(spectrum.tone(time, out, power.CARRIER, start, duration), power.LOAD)


def figures(columns, vdd):
    """Return full power in the run's last window and 20 ns earlier, and rf_drive's extremes."""
    time = columns["time"]
    end = time[-1]
    late = window_power(time, columns["v(out)"], end)
    early = window_power(time, columns["v(out)"], end - EARLIER)

    # rf_drive in the last window, and over the whole run
    last = time >= end - PERIODS / power.CARRIER
    drive = columns["v(xdut.rf_drive)"]
    return {
        "pout_dbm": late,
        "pout_early_dbm": early,
        "pout_drift_db": abs(late - early),
        "top_v": float(np.max(drive[last])),
        "low_v": float(np.min(drive[last])),
        "nor_low_v": vdd - float(np.min(drive)),
        "drive_peak_v": float(np.max(drive)),
    }


def stress(columns):
    """Return the peak stress of every unit and the drain over the whole run."""
    everywhere = np.ones_like(columns["time"], dtype=bool)
    switch, cascode = power.peak_stress(columns, everywhere)
    return {
        "vds_switch_v": switch,
        "vds_cascode_v": cascode,
        "drain_v": float(np.max(columns["v(xdut.arr_drain)"])),
    }


def main():
    """Print the figures of one weak or strong run."""
    if len(sys.argv) != 2 or sys.argv[1] not in ("weak", "strong"):
        raise wrdata.MeasureError("usage: measure.range weak|strong")
    bench = sys.argv[1]
    print(f"range: reading range.txt of the {bench} bench")
    vdd = power.supply_voltages()["vdd"]
    names = ["time", "v(out)", "v(xdut.rf_drive)"]
    if bench == "strong":
        names += ["v(xdut.arr_drain)", "v(xdut.arr_vss)"] + power.unit_nodes()
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "range.txt"), names)
    result = figures(columns, vdd)
    if bench == "strong":
        result.update(stress(columns))
    for name, value in result.items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
