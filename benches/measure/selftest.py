"""Comparator decisions and margins of the self-test steps."""

import os

import numpy as np

from measure import wrdata

# en[3:0] at each decision, and whether that step must read pass
STEPS = ((0b0001, 1), (0b0010, 1), (0b0100, 1), (0b1000, 1), (0b0000, 0))
NAMES = ["time", "v(xdut.det_out)", "v(xdut.ref_out)", "v(cmp_clk)", "v(cmp_out)",
         "v(det_ref)", "v(vref)", "v(en0)", "v(en1)", "v(en2)", "v(en3)", "v(vdd)"]


def crossings(time, signal, level, rising):
    """Return the interpolated times where signal crosses level in one direction."""
    below = signal < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    first, second = signal[index], signal[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def figures(columns):
    """Return the self-test figures from the saved columns."""
    time = columns["time"]
    vdd = float(np.median(columns["v(vdd)"]))
    if not 1.5 < vdd < 2.1:
        raise wrdata.MeasureError(f"vdd of {vdd:.3g} V is not a logic supply")
    level = vdd / 2

    # find the comparator's clock edges
    rises = crossings(time, columns["v(cmp_clk)"], level, rising=True)
    falls = crossings(time, columns["v(cmp_clk)"], level, rising=False)
    if len(rises) != len(STEPS) or len(falls) != len(STEPS):
        raise wrdata.MeasureError(
            f"{len(rises)} rising and {len(falls)} falling clock edges, not {len(STEPS)}")
    if np.any(falls <= rises):
        raise wrdata.MeasureError("a clock edge falls before it rises")

    # check that the bench drove the steps in order
    def at(name, when):
        return np.interp(when, time, columns[name])

    for rise, (code, _) in zip(rises, STEPS):
        driven = sum(1 << bit for bit in range(4) if at(f"v(en{bit})", rise) > level)
        if driven != code:
            raise wrdata.MeasureError(
                f"en is {driven:04b} at the decision at {rise * 1e9:.2f} ns, not {code:04b}")

    # read the stored decisions, a mid-rail output counts as wrong
    expected = np.array([passes for _, passes in STEPS])
    output = at("v(cmp_out)", falls)
    decision = np.where(output > 0.8 * vdd, 1, np.where(output < 0.2 * vdd, 0, -1))
    misreads = int(np.count_nonzero(decision != expected))

    # take the comparator input at the rising edges
    detector = at("v(xdut.det_out)", rises)
    replica = at("v(xdut.ref_out)", rises)
    sign = np.where(expected == 1, 1.0, -1.0)
    threshold = at("v(vref)", rises) - at("v(det_ref)", rises)
    return {
        "misreads": misreads,
        "margin_mv": 1e3 * float(np.min(sign * (detector - replica))),
        "held_off_margin_mv": 1e3 * float(np.min((sign * (detector - replica))[expected == 0])),
        "threshold_mv": 1e3 * float(np.mean(threshold)),
        "cm_v": float(np.min((detector + replica) / 2)),
    }


def main():
    """Print the figures of one self-test run."""
    print("selftest: reading selftest.txt")
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "selftest.txt"), NAMES)
    for name, value in figures(columns).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
