"""rf_drive's top through short gaps of the carrier."""

import os

import numpy as np

from measure import wrdata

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
    """Return the top before the gaps, after each gap and over the whole run."""
    time = columns["time"]
    drive = columns["v(xdut.rf_drive)"]
    spans = gaps(time, columns["v(gate)"])
    if spans[0][0] <= SETTLE:
        raise wrdata.MeasureError("the first gap opens before the loop has settled")
    if time[-1] <= spans[-1][1]:
        raise wrdata.MeasureError("the run ends inside a gap")

    settled = (time >= SETTLE) & (time < spans[0][0])
    result = {"steady_top_v": np.max(drive[settled])}

    # each gap to the next one, or to the run's end
    ends = [start for start, _ in spans[1:]] + [time[-1]]
    for (start, rise), end in zip(spans, ends):
        after = (time >= start) & (time <= end)
        length_ns = round((rise - start) * 1e9)
        result[f"top_gap{length_ns}_v"] = np.max(drive[after])
    result["drive_peak_v"] = np.max(drive)
    return result


def main():
    """Print the figures of one gap run."""
    print("gap: reading gap.txt")
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "gap.txt"), ["time", "v(xdut.rf_drive)", "v(gate)"])
    for name, value in figures(columns).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
