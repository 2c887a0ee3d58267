"""Step response of the swing loop, read from the top of rf_drive in each carrier period."""

import os

import numpy as np

from measure import wrdata

CARRIER = 2267.52e6
# the step comes once the loop's start has settled: from its throttled preset the top still
# creeps by some 10 mV until 60 ns at fs_hot_low and sf_hot_high
STEP_AT = 60e-9
BEFORE = (50e-9, 60e-9)
FINAL = (85e-9, 95e-9)
SETTLE_BAND = 0.1
LEAST_STEP = 1e-3


def envelope(time, drive):
    """Return the start time and the highest drive of every whole carrier period."""
    period = 1.0 / CARRIER
    count = int(np.floor((time[-1] - time[0]) / period))
    if count < 2:
        raise wrdata.MeasureError("fewer than two carrier periods")
    starts = time[0] + period * np.arange(count)
    index = np.searchsorted(time, np.append(starts, starts[-1] + period))
    tops = []
    for first, last in zip(index[:-1], index[1:]):
        if last - first < 4:
            raise wrdata.MeasureError("too few points in a carrier period")
        tops.append(np.max(drive[first:last]))
    return starts, np.array(tops)


def step_figures(time, drive, step_at=STEP_AT, before=BEFORE, final=FINAL, band=SETTLE_BAND):
    """Return the top's step in mV, its overshoot in percent of the step and its settling time in ns."""
    starts, tops = envelope(time, drive)
    ahead = tops[(starts >= before[0]) & (starts + 1.0 / CARRIER <= before[1])]
    late = tops[(starts >= final[0]) & (starts + 1.0 / CARRIER <= final[1])]
    after = (starts >= step_at)
    if len(ahead) < 4 or len(late) < 4 or not np.any(after):
        raise wrdata.MeasureError("the run does not cover the windows before and after the step")
    start_level, end_level = float(np.mean(ahead)), float(np.mean(late))
    step = end_level - start_level
    if abs(step) < LEAST_STEP:
        raise wrdata.MeasureError(f"the top moves by {1e3 * step:.3g} mV, so the loop does not follow its reference")

    # overshoot beyond the final level, in the step's direction
    direction = np.sign(step)
    beyond = direction * (tops[after] - end_level)
    overshoot = max(0.0, float(np.max(beyond))) / abs(step)

    # last period outside the band around the final level
    outside = np.abs(tops[after] - end_level) > band * abs(step)
    settle = 0.0
    if np.any(outside):
        last = starts[after][np.nonzero(outside)[0][-1]] + 1.0 / CARRIER
        settle = last - step_at
    return {"step_mv": 1e3 * step, "overshoot_pct": 100.0 * overshoot, "settle_ns": 1e9 * settle}


def main():
    """Print the step figures of one loop step run."""
    print("loopstep: reading loopstep.txt")
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "loopstep.txt"), ["time", "v(xdut.rf_drive)"])
    for name, value in step_figures(columns["time"], columns["v(xdut.rf_drive)"]).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
