"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A bench result that cannot be measured."""


def read(path, names=None):
    """Return the columns of a wrdata file as a dict of float arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasureError(f"{path}: empty")

    # reject ragged or non-numeric rows
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not finite")

    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return columns


def run_dir():
    """Return the run folder that signoff names, or the current one."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def emit(name, value):
    """Print one figure in the form the sign-off reads."""
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run a measurement and exit non-zero with a message when it cannot be made."""
    try:
        measure()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
