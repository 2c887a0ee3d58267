"""rf_drive's top and the array's stress through short gaps of the carrier."""

import os

import numpy as np

from measure import power, wrdata

SETTLE = 20e-9
THRESHOLD = 0.5


def gaps(time, gate):
    """Return the (start, end) times of each gap, where the carrier's gate is low."""
    low = gate < THRESHOLD
    edges = np.flatnonzero(np.diff(low.astype(int)))
    falls = [time[index + 1] for index in edges if low[index + 1]]
    rises = [time[index + 1] for index in edges if not low[index + 1]]
    if not falls or len(falls) != len(rises) or any(rise <= fall for fall, rise in zip(falls, rises)):
        raise wrdata.MeasureError("the carrier's gate does not open and close in pairs")
    return list(zip(falls, rises))


def figures(columns):
    """Return rf_drive's top and the cascode's peak before the gaps, after each gap and over the whole run.

    Each gap's figures run from the gap's start to the next gap's start, or to the
    run's end, so they hold the carrier's return.
    """
    time = columns["time"]
    drive = columns["v(xdut.rf_drive)"]
    spans = gaps(time, columns["v(gate)"])
    if spans[0][0] <= SETTLE:
        raise wrdata.MeasureError("the first gap opens before the loop has settled")
    if time[-1] <= spans[-1][1]:
        raise wrdata.MeasureError("the run ends inside a gap")

    settled = (time >= SETTLE) & (time < spans[0][0])
    result = {"steady_top_v": np.max(drive[settled]),
              "steady_vds_cascode_v": power.peak_stress(columns, settled)[1]}

    # each gap to the next one, or to the run's end
    ends = [start for start, _ in spans[1:]] + [time[-1]]
    for (start, rise), end in zip(spans, ends):
        after = (time >= start) & (time <= end)
        length_ns = round((rise - start) * 1e9)
        result[f"top_gap{length_ns}_v"] = np.max(drive[after])
        result[f"vds_cascode_gap{length_ns}_v"] = power.peak_stress(columns, after)[1]

    # the whole run
    everywhere = np.ones_like(time, dtype=bool)
    result["drive_peak_v"] = np.max(drive)
    result["vds_switch_v"], result["vds_cascode_v"] = power.peak_stress(columns, everywhere)
    result["drain_peak_v"] = float(np.max(columns["v(xdut.arr_drain)"]))
    return result


def main():
    """Print the figures of one gap run."""
    print("gap: reading gap.txt")
    names = ["time", "v(xdut.rf_drive)", "v(gate)", "v(xdut.arr_drain)", "v(xdut.arr_vss)"] + power.unit_nodes()
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "gap.txt"), names)
    for name, value in figures(columns).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
