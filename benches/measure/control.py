"""Power control figures of the control bench."""

import math
import os

from measure import power, spectrum, wrdata

CARRIER = 2267.52e6
LOAD = 50.0
CODES = 16
CODE_TIME = 22e-9
FIRST_CODE_AT = 34e-9
SETTLE = 18.4e-9
PERIODS = 8

# settling figures: the window before the measuring one, and a finer track of each code
TRACK_PERIODS = 2
SETTLED_DB = 0.05


def code_powers(columns, first=FIRST_CODE_AT, step=CODE_TIME, settle=SETTLE, periods=PERIODS):
    """Return the output power of each code, in dBm, codes 0 to 15 in order."""
    time = columns["time"]
    duration = periods / CARRIER
    if settle + duration > step:
        raise wrdata.MeasureError("measuring window longer than a code step")
    powers = []
    for code in range(CODES):
        start = first + code * step + settle
        amplitude = spectrum.tone(time, columns["v(out)"], CARRIER, start, duration)
        powers.append(spectrum.power_dbm(amplitude, LOAD))
    return powers


def code_dc_powers(columns, supplies, first=FIRST_CODE_AT, step=CODE_TIME, settle=SETTLE, periods=PERIODS):
    """Return the DC power of every supply together for each code, in mW, over each code's window."""
    result = []
    for code in range(CODES):
        start = first + code * step + settle
        result.append(sum(-volts * spectrum.mean(columns["time"], columns[f"i({name})"], CARRIER, start, periods) * 1e3
                          for name, volts in supplies.items()))
    return result


def code_pae(powers, dc_powers):
    """Return each code's PAE in percent, driver and logic included, from code 1 on."""
    if len(powers) != CODES or len(dc_powers) != CODES:
        raise wrdata.MeasureError(f"need {CODES} codes of output and DC power")
    result = {}
    for code in range(1, CODES):
        if not dc_powers[code] > 0:
            raise wrdata.MeasureError(f"code {code}: supplies deliver no power")
        pout_mw = 10 ** (powers[code] / 10)
        result[f"code{code}_pae_pct"] = 100.0 * (pout_mw - power.AVAILABLE_INPUT_MW) / dc_powers[code]
        result[f"code{code}_pdc_mw"] = dc_powers[code]
    return result


def code_drifts(columns, first=FIRST_CODE_AT, step=CODE_TIME, settle=SETTLE, periods=PERIODS):
    """Return each code's power in its measuring window less the power in the window before, in dB."""
    earlier = settle - periods / CARRIER
    if earlier < 0:
        raise wrdata.MeasureError("no room for a window before the measuring window")
    late = code_powers(columns, first, step, settle, periods)
    early = code_powers(columns, first, step, earlier, periods)
    return [after - before for after, before in zip(late, early)]


def settling_time(columns, code, final_dbm, first=FIRST_CODE_AT, step=CODE_TIME, settle=SETTLE,
                  tolerance=SETTLED_DB, periods=TRACK_PERIODS):
    """Return the time from a code's change to the end of the last short window more than tolerance off the code's power.

    The track starts one window before the change, so a step larger than the tolerance always
    counts. A code whose output never leaves the tolerance gives zero.
    """
    time = columns["time"]
    duration = periods / CARRIER
    change = first + code * step
    last_off = None
    start = change - duration
    while start + duration <= change + settle + 1e-15:
        amplitude = spectrum.tone(time, columns["v(out)"], CARRIER, start, duration)
        if abs(amplitude) == 0 or abs(spectrum.power_dbm(amplitude, LOAD) - final_dbm) > tolerance:
            last_off = start + duration - change
        start += duration / periods
    return 0.0 if last_off is None else last_off


def settling(columns, powers):
    """Return the settling figures of codes 1 to 15, which are judged against the code's measuring window."""
    drifts = code_drifts(columns)
    times = [settling_time(columns, code, powers[code]) for code in range(1, CODES)]
    worst = max(range(1, CODES), key=lambda code: abs(drifts[code]))
    slowest = max(range(1, CODES), key=lambda code: times[code - 1])
    if not times[slowest - 1] > 0:
        raise wrdata.MeasureError("no code change moved the output")
    return {
        "unsettled_db": abs(drifts[worst]),
        "unsettled_code": float(worst),
        "settle_ns": times[slowest - 1] * 1e9,
        "settle_code": float(slowest),
    }


def figures(powers):
    """Return the control figures from the power of each code."""
    if len(powers) != CODES or not all(math.isfinite(power) for power in powers):
        raise wrdata.MeasureError(f"need {CODES} finite code powers")
    steps = [powers[code] - powers[code - 1] for code in range(1, CODES)]
    result = {
        "range_db": powers[15] - powers[1],
        "off_db": powers[15] - powers[0],
        "nonrising_steps": float(sum(1 for step in steps if step <= 0)),
        "min_step_db": min(steps),
        "min_step_code": float(1 + steps.index(min(steps))),
    }
    for code, power in enumerate(powers):
        result[f"code{code}_dbm"] = power
    return result


def main():
    """Print the figures of one control run."""
    print("control: reading control.txt")
    supplies = power.supply_voltages()
    names = ["time", "v(out)"] + [f"i({name})" for name in supplies]
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "control.txt"), names)
    powers = code_powers(columns)
    for name, value in figures(powers).items():
        wrdata.emit(name, value)
    for name, value in settling(columns, powers).items():
        wrdata.emit(name, value)
    for name, value in code_pae(powers, code_dc_powers(columns, supplies)).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
