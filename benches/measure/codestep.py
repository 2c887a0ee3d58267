"""Switch and drain stress as the code steps under the carrier."""

import os

import numpy as np

from measure import power, wrdata

SEQUENCE = (0, 15, 1, 15, 0, 15, 8, 7, 8)
FIRST_STEP = 2e-9
HOLD = 3e-9
RUN = FIRST_STEP + (len(SEQUENCE) - 1) * HOLD
ENABLES = ["v(en0)", "v(en1)", "v(en2)", "v(en3)"]
POINTS_PER_PERIOD = 20
TIE_V = 0.01


def column_names():
    """Return the columns that the bench must save."""
    return ["time", "v(xdut.arr_drain)", "v(xdut.arr_vss)"] + ENABLES + power.unit_nodes()


def code_starts():
    """Return the time at which each code of the sequence is applied."""
    return [0.0] + [FIRST_STEP + step * HOLD for step in range(len(SEQUENCE) - 1)]


def applied_codes(columns):
    """Return the code on the enable pins in the middle of each hold."""
    time = columns["time"]
    pins = np.array([columns[name] for name in ENABLES])
    threshold = 0.5 * np.max(pins)
    starts = code_starts()
    codes = []
    for start, end in zip(starts, starts[1:] + [RUN]):
        index = min(int(np.searchsorted(time, 0.5 * (start + end))), len(time) - 1)
        codes.append(sum(1 << bit for bit in range(len(ENABLES)) if pins[bit, index] > threshold))
    return tuple(codes)


def step_at(moment):
    """Return the code change that last came before a moment, as text."""
    applied = sum(1 for start in code_starts() if start <= moment)
    if applied <= 1:
        return f"code {SEQUENCE[0]} before the first step"
    return f"code {SEQUENCE[applied - 2]} to {SEQUENCE[applied - 1]}"


def worst_unit(time, stresses):
    """Return the unit and time of the largest of the units' stresses, and how many units come within TIE_V of it."""
    peaks = []
    for values in stresses:
        index = int(np.argmax(values))
        peaks.append((values[index], time[index]))
    worst = int(np.argmax([peak for peak, _ in peaks]))
    close = sum(1 for peak, _ in peaks if peak >= peaks[worst][0] - TIE_V)
    return worst + 1, peaks[worst][1], close


def check_run(columns):
    """Raise when the run is short, coarse or did not step through the sequence."""
    time = columns["time"]
    if len(time) < 2 or time[0] > 0 or time[-1] < RUN * (1 - 1e-6):
        raise wrdata.MeasureError(f"run does not cover 0 to {RUN * 1e9:g} ns")
    if len(time) < RUN * power.CARRIER * POINTS_PER_PERIOD:
        raise wrdata.MeasureError("too few points to find the carrier peaks")
    codes = applied_codes(columns)
    if codes != SEQUENCE:
        raise wrdata.MeasureError(f"enable pins show codes {codes}, not {SEQUENCE}")


def figures(columns):
    """Return the code-step figures from the saved columns."""
    check_run(columns)
    whole = np.ones(len(columns["time"]), dtype=bool)
    switch, cascode = power.peak_stress(columns, whole)
    return {
        "vds_switch_v": switch,
        "vds_cascode_v": cascode,
        "drain_v": np.max(columns["v(xdut.arr_drain)"]),
    }


def locations(columns):
    """Return where each peak falls, as lines of text."""
    time = columns["time"]
    switch, cascode = power.unit_stress(columns, np.ones(len(time), dtype=bool))
    lines = []
    for label, stresses in (("thin switch", switch), ("cascode", cascode)):
        unit, moment, close = worst_unit(time, stresses)
        lines.append(
            f"{label} peak in xu{unit} at {moment * 1e9:.3f} ns, after {step_at(moment)}"
            f" ({close} of {power.UNITS} units within {TIE_V * 1e3:g} mV)"
        )
    moment = time[int(np.argmax(columns["v(xdut.arr_drain)"]))]
    lines.append(f"drain peak at {moment * 1e9:.3f} ns, after {step_at(moment)}")
    return lines


def load(path):
    """Return the columns of one code-step run."""
    return wrdata.read(path, column_names())


def main():
    """Print the figures of one code-step run."""
    print("codestep: reading codestep.txt")
    columns = load(os.path.join(wrdata.run_dir(), "codestep.txt"))
    result = figures(columns)
    for line in locations(columns):
        print(f"codestep: {line}")
    for name, value in result.items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
