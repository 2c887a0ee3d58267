"""Pass vector that the sequencer shifts out after testing the code on the amplifier."""

import os

import numpy as np

from measure import wrdata
from measure.selftest import crossings

# en[3:0] that the tester holds, and so the pass vector expected
CODE = 0b1011
BRANCHES = 4
NAMES = ["time", "v(clk)", "v(pass_out)", "v(done)", "v(cmp_clk)",
         "v(en0)", "v(en1)", "v(en2)", "v(en3)", "v(vdd)"]


def bit(value, vdd, what, when):
    """Return a logic level as 0 or 1, and fail on a level between the rails."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise wrdata.MeasureError(f"{what} is {value:.3g} V at {when * 1e9:.2f} ns, not a logic level")


def figures(columns):
    """Return the sequence figures from the saved columns."""
    time = columns["time"]
    vdd = float(np.median(columns["v(vdd)"]))
    if not 1.5 < vdd < 2.1:
        raise wrdata.MeasureError(f"vdd of {vdd:.3g} V is not a logic supply")
    level = vdd / 2

    def at(name, when):
        return np.interp(when, time, columns[name])

    def enabled(when):
        return sum(bit(at(f"v(en{index})", when), vdd, f"en{index}", when) << index
                   for index in range(BRANCHES))

    # find the end of the test, the sequencer changes state at rising clock edges only
    rises = crossings(time, columns["v(done)"], level, rising=True)
    if len(rises) == 0:
        raise wrdata.MeasureError("done never rises")
    finish = rises[0]
    falls = crossings(time, columns["v(clk)"], level, rising=False)
    falls = falls[falls < finish]
    if len(falls) < 2 * BRANCHES + 1:
        raise wrdata.MeasureError(f"{len(falls)} falling clock edges before done, too few for a test")
    period = float(np.median(np.diff(falls)))
    if abs(finish - falls[-1] - period / 2) > period / 4:
        raise wrdata.MeasureError(
            f"done rises {(finish - falls[-1]) * 1e9:.2f} ns after a falling clock edge, off its rising edge")

    # check the code in normal mode, ahead of the test
    if enabled(falls[0]) != CODE:
        raise wrdata.MeasureError(
            f"en is {enabled(falls[0]):04b} in normal mode at {falls[0] * 1e9:.2f} ns, not {CODE:04b}")

    # check that each decision was taken with its branch alone
    shifts = falls[-BRANCHES:]
    clocked = [when for when in falls[:-BRANCHES]
               if bit(at("v(cmp_clk)", when), vdd, "cmp_clk", when)]
    if len(clocked) != BRANCHES:
        raise wrdata.MeasureError(f"{len(clocked)} comparator clocks before the shift, not {BRANCHES}")
    if clocked[-1] != falls[-BRANCHES - 1]:
        raise wrdata.MeasureError("the shift does not follow the last comparator clock")
    for branch, when in enumerate(clocked):
        expected = CODE & (1 << branch)
        if enabled(when) != expected:
            raise wrdata.MeasureError(
                f"en is {enabled(when):04b} at decision {branch} at {when * 1e9:.2f} ns, not {expected:04b}")

    # read the pass vector, branch 0 first, in the middle of each clock
    passes = [bit(at("v(pass_out)", when), vdd, "pass_out", when) for when in shifts]
    vector = sum(value << branch for branch, value in enumerate(passes))
    print(f"sequence: pass vector {vector:04b} against code {CODE:04b}")
    return {"vector_errors": bin(vector ^ CODE).count("1")}


def main():
    """Print the figures of one sequence run."""
    print("sequence: reading sequence.txt")
    columns = wrdata.read(os.path.join(wrdata.run_dir(), "sequence.txt"), NAMES)
    for name, value in figures(columns).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
