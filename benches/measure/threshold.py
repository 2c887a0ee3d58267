"""Carrier detector thresholds from a slow ramp of the input level."""

import os

import numpy as np

from measure import power, wrdata

NO_CARRIER_DBM = -50
OUTPUTS = {"run": "v(xdrv.run)", "seen": "v(xdrv.seen)"}


def crossings(time, signal, level):
    """Return the times and directions (+1 rising, -1 falling) at which signal crosses level."""
    above = signal > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        span = signal[index + 1] - signal[index]
        share = (level - signal[index]) / span
        found.append((time[index] + share * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def burst(time, dbm):
    """Return the start and end of the first carrier burst, which begins from no carrier."""
    present = dbm > NO_CARRIER_DBM
    if present[0]:
        raise wrdata.MeasureError("the run starts with a carrier")
    edges = np.flatnonzero(present[1:] != present[:-1])
    if len(edges) < 3:
        raise wrdata.MeasureError("no carrier burst followed by a ramp")
    return time[edges[0] + 1], time[edges[1] + 1], edges[2] + 1


def ramps(time, dbm, first):
    """Split the level from index first into monotonic ramps, as (start, end, slope in dB/s)."""
    turns = [first]
    slope = np.sign(np.diff(dbm[first:]))
    direction = 0
    for offset, step in enumerate(slope):
        if step == 0:
            continue
        if direction and step != direction:
            turns.append(first + offset)
        direction = step
    turns.append(len(time) - 1)
    result = []
    for start, end in zip(turns[:-1], turns[1:]):
        # fit the slope on the middle half, away from the corners of the PWL
        middle = slice(start + (end - start) // 4, end - (end - start) // 4 + 1)
        if end - start < 8:
            raise wrdata.MeasureError(f"a ramp of {end - start} points")
        result.append((start, end, np.polyfit(time[middle], dbm[middle], 1)[0]))
    return result


def threshold(time, dbm, output, vdd, ramp, rising):
    """Return the level at the output's last edge of the wanted direction within one ramp, and the count of all its edges."""
    start, end, _ = ramp
    window = slice(start, end + 1)
    edges = crossings(time[window], output[window], vdd / 2)
    wanted = [moment for moment, direction in edges if direction == (1 if rising else -1)]
    if not wanted:
        kind = "rise" if rising else "fall"
        raise wrdata.MeasureError(f"no {kind} between {dbm[start]:.1f} and {dbm[end]:.1f} dBm")
    return float(np.interp(wanted[-1], time, dbm)), len(edges)


def to_zero_rate(slow, fast, slow_rate, fast_rate):
    """Extrapolate a threshold taken at two ramp rates linearly to a rate of zero."""
    return slow - (fast - slow) * slow_rate / (fast_rate - slow_rate)


def figures(columns, vdd):
    """Return the thresholds, the hysteresis, the start and the decay of the detectors."""
    time = columns["time"]
    dbm = columns["v(dbm)"]
    run = columns[OUTPUTS["run"]]
    start, stop, ramp_start = burst(time, dbm)

    # no carrier before the burst, once the power-on delay has run
    idle = (time > start - 5e-9) & (time < start)
    if not idle.any():
        raise wrdata.MeasureError("no idle window before the burst")
    result = {
        "run_idle_mv": float(np.max(np.abs(run[idle]))) * 1e3,
        "seen_idle_mv": float(np.max(np.abs(columns[OUTPUTS["seen"]][idle]))) * 1e3,
    }

    # start and decay at the burst's level
    run_edges = crossings(time, run, vdd / 2)
    rises = [moment for moment, direction in run_edges if direction == 1 and start <= moment < stop]
    falls = [moment for moment, direction in run_edges if direction == -1 and moment >= stop]
    if not rises or not falls or falls[0] > time[ramp_start]:
        raise wrdata.MeasureError("run does not follow the burst before the ramp")
    result["run_start_ns"] = (rises[0] - start) * 1e9
    result["run_decay_ns"] = (falls[0] - stop) * 1e9

    # two triangles at two rates
    pieces = ramps(time, dbm, ramp_start)
    if len(pieces) != 4 or [np.sign(piece[2]) for piece in pieces] != [1, -1, 1, -1]:
        raise wrdata.MeasureError(f"expected two triangles after the burst, found {len(pieces)} ramps")
    rates = [abs(piece[2]) for piece in pieces]
    if not np.isclose(rates[0], rates[1], rtol=0.01) or not np.isclose(rates[2], rates[3], rtol=0.01):
        raise wrdata.MeasureError("a triangle's ramps differ in rate")
    if np.isclose(rates[0], rates[2], rtol=0.05):
        raise wrdata.MeasureError("both triangles have the same rate")

    # thresholds at each rate, then at zero rate
    lags = []
    edges = 0
    for name in OUTPUTS:
        output = columns[OUTPUTS[name]]
        for label, rising in (("on", True), ("off", False)):
            first, count_first = threshold(time, dbm, output, vdd, pieces[0 if rising else 1], rising)
            second, count_second = threshold(time, dbm, output, vdd, pieces[2 if rising else 3], rising)
            if name == "run":
                edges += count_first + count_second
            result[f"{name}_{label}_dbm"] = to_zero_rate(second, first, rates[2], rates[0])
            lags.append(abs(second - result[f"{name}_{label}_dbm"]))
    result["run_hysteresis_db"] = result["run_on_dbm"] - result["run_off_dbm"]
    result["seen_margin_db"] = result["run_off_dbm"] - result["seen_on_dbm"]
    result["seen_lead_db"] = result["run_on_dbm"] - result["seen_on_dbm"]
    result["run_extra_edges"] = edges - 4
    result["lag_db"] = max(lags)
    return result


def main():
    """Print the figures of one threshold run."""
    print("threshold: reading threshold.txt")
    names = ["time", "v(dbm)"] + list(OUTPUTS.values())
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "threshold.txt"), names)
    for name, value in figures(columns, power.supply_voltages()["vdd"]).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
