"""Least Edwards-Sinsky stability factor of the driver."""

import os
import re

import numpy as np

from measure import wrdata

LOW = 0.1e9
HIGH = 10e9
FINE_LOW = 1.5e9
FINE_HIGH = 3.5e9
FINE_STEP = 5e6
PORTS = ["s11", "s21", "s12", "s22"]
NAMES = ["frequency"] + [f"{port}_{part}" for port in PORTS for part in ("re", "im")]


def mu(s11, s12, s21, s22):
    """Return mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|) at every point."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def two_port(columns):
    """Return S11, S12, S21 and S22 as complex arrays from the saved columns."""
    parameter = {port: columns[f"{port}_re"] + 1j * columns[f"{port}_im"] for port in PORTS}
    return parameter["s11"], parameter["s12"], parameter["s21"], parameter["s22"]


def least_mu(columns, low=LOW, high=HIGH):
    """Return the least mu and its frequency, after checking that the sweep spans low to high."""
    frequency = columns["frequency"]
    if frequency.min() > low * (1 + 1e-6) or frequency.max() < high * (1 - 1e-6):
        raise wrdata.MeasureError(
            f"sweep {frequency.min():.4g} to {frequency.max():.4g} Hz misses {low:.4g} to {high:.4g} Hz"
        )

    with np.errstate(divide="ignore", invalid="ignore"):
        values = mu(*two_port(columns))
    if not np.all(np.isfinite(values)):
        raise wrdata.MeasureError("mu is not finite at some frequency")
    worst = int(np.argmin(values))
    return float(values[worst]), float(frequency[worst])


def least_mu_fine(columns, low=FINE_LOW, high=FINE_HIGH, step=FINE_STEP):
    """Return the least mu of the fine sweep, after checking that no step is wider than step."""
    frequency = columns["frequency"]
    steps = np.diff(frequency)
    if len(steps) == 0 or np.any(steps <= 0) or steps.max() > step * (1 + 1e-6):
        raise wrdata.MeasureError(f"fine sweep is not ordered in steps of {step:.4g} Hz or less")
    return least_mu(columns, low, high)


def held_state(log, vdd):
    """Return trim and run as the bench held them for the S-parameters, read from its run log.

    A hold that was not applied (a failed measure leaves no value) or a run signal that was
    low under the carrier would put the S-parameters at the loop's waiting state.
    """
    held = {}
    for name in ("trim_hold_v", "run_hold_v"):
        found = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise wrdata.MeasureError(f"{name} is not in the run log, so the loop's state was not held")
        held[name] = float(found.group(1))
    if held["run_hold_v"] < 0.5 * vdd:
        raise wrdata.MeasureError(f"run was {held['run_hold_v']:g} V under the carrier, so the detector saw none")
    return held


STATES = (("carrier state", ""), ("throttle off", "_off"))


def worst_state(results):
    """Return the least mu over the states, with its state and frequency.

    results holds (state, mu, frequency) for each state the bench swept.
    """
    if not results:
        raise wrdata.MeasureError("no state was swept")
    return min(results, key=lambda result: result[1])


def main():
    """Print the least mu of the coarse and the fine sweep over both held states of one stability run."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise wrdata.MeasureError(f"corner supply not set: {error}") from None
    try:
        with open(os.path.join(wrdata.run_dir(), "run.log"), errors="replace") as handle:
            log = handle.read()
    except OSError as error:
        raise wrdata.MeasureError(f"no run log: {error}") from None
    held_state(log, vdd)
    for kind, least, figure in (("", least_mu, "mu_min"), ("_fine", least_mu_fine, "mu_fine_min")):
        results = []
        for state, tag in STATES:
            path = os.path.join(wrdata.run_dir(), f"stability{tag}{kind}.txt")
            print(f"stability: reading {path}")
            columns = wrdata.read(path, NAMES)
            value, frequency = least(columns)
            print(f"stability: {state}, {len(columns['frequency'])} points, "
                  f"least mu {value:.5g} at {frequency / 1e9:.4g} GHz")
            results.append((state, value, frequency))
        state, value, frequency = worst_state(results)
        print(f"stability: least {figure} in the {state}")
        wrdata.emit(figure, value)


if __name__ == "__main__":
    wrdata.main(main)
