"""Router violations and worst slacks of the sequencer's flow run."""

import json
import math
import os
import re
import sys

from measure import wrdata

STAGE = os.path.join("sky130hd", "belpac_sequencer", "base")
ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")

# A slack this large is OpenSTA's mark for a corner with no timed path.
LARGEST_SLACK_NS = 1e3


def route_violations(path):
    """Return the violation count that detailed routing left, from its metrics file."""
    if not os.path.isfile(path):
        raise wrdata.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        try:
            metrics = json.load(handle)
        except ValueError as error:
            raise wrdata.MeasureError(f"{path}: not JSON ({error})") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise wrdata.MeasureError(f"{path}: no count {ROUTE_METRIC}")
    return count


def worst_slacks(path):
    """Return the worst setup and hold slack in ns from one corner's timing report."""
    if not os.path.isfile(path):
        raise wrdata.MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue

            # take every line as a slack, so a check_setup warning fails the read
            match = SLACK_LINE.fullmatch(line.strip())
            if not match:
                raise wrdata.MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
            side, text = match.groups()
            if side in found:
                raise wrdata.MeasureError(f"{path}:{number}: second {side} slack")
            try:
                found[side] = float(text)
            except ValueError:
                raise wrdata.MeasureError(f"{path}:{number}: slack {text!r} is no number") from None
            if not math.isfinite(found[side]) or abs(found[side]) > LARGEST_SLACK_NS:
                raise wrdata.MeasureError(f"{path}:{number}: no path was timed ({text})")
    for side in ("max", "min"):
        if side not in found:
            raise wrdata.MeasureError(f"{path}: no {side} slack")
    return found["max"], found["min"]


def main():
    """Print the flow's figures from the run folder given as the argument."""
    if len(sys.argv) != 2:
        raise wrdata.MeasureError("usage: python3 -m measure.flow RUN_FOLDER")
    run = sys.argv[1]
    print(f"flow: reading the reports in {run}")
    figures = {"route_violations": route_violations(os.path.join(run, "logs", STAGE, "5_2_route.json"))}
    for corner in CORNERS:
        report = os.path.join(run, "reports", STAGE, f"sta_{corner}.rpt")
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks(report)
    for name, value in figures.items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    wrdata.main(main)
