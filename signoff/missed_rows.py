#!/usr/bin/env python3
"""Missed rows of one signoff sim run."""

import os
import re
import sys
import tomllib

ROW_LINE = re.compile(r"^row (\w[\w.+-]*), ([a-z ]+): (.*)$")


class RowsError(Exception):
    """A configuration or log that cannot be read."""


def load_rows(config, root="."):
    """Return the corners and {row: (corners, stretch)} of a configuration and the files it includes."""
    tables, pending = [], [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowsError(f"{path}: {error}") from None
        tables.append(table)
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(os.path.join(root, name))

    # every corner, and the typical one for sampled rows that name none
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    typical = [corner["name"] for table in tables for corner in table.get("corner", [])
               if corner.get("process") == "tt"]
    if not corners:
        raise RowsError(f"{config}: no corners")

    rows = {}
    for table in tables:
        for row in table.get("spec", []):
            named = row.get("corners") or (typical[:1] if row.get("samples") else corners)
            rows[row["name"]] = (list(named), bool(row.get("stretch", False)))
    if not rows:
        raise RowsError(f"{config}: no rows")
    return corners, rows


def read_log(path):
    """Return [(row, status, text)] from the row lines of a signoff sim log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RowsError(f"{path}: {error}") from None
    found = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise RowsError(f"{path}: unparsed row line: {line}")
        found.append(match.groups())
    if not found:
        raise RowsError(f"{path}: no row lines")
    return found


def report(rows, results, corner):
    """Return the report's lines and whether every row could be judged."""
    applying, elsewhere, unmeasured = [], [], []
    for name, status, text in results:
        if name not in rows:
            raise RowsError(f"row {name} is not in the configuration")
        corners, stretch = rows[name]
        tagged = f"{name} (stretch)" if stretch else name
        label = f"  {tagged}: {text}"
        if status.startswith("not measured"):
            unmeasured.append(label)
        elif not status.startswith("missed"):
            continue
        elif corner in corners:
            applying.append(label)
        else:
            elsewhere.append(f"  {tagged}, a row of {', '.join(corners)} only")

    lines = []
    if unmeasured:
        lines += [f"rows not measured at {corner}:", *unmeasured]
    if applying:
        lines += [f"rows missed at {corner} (open items are listed in signoff/pending):", *applying]
    else:
        lines.append(f"every row that applies at {corner} is met")
    if elsewhere:
        lines += [f"rows of other corners, which this run reads at {corner} and which are not judged here:", *elsewhere]
    return lines, not unmeasured


def main(argv):
    """Print the missed rows of a log, split by the corners that each row names."""
    if len(argv) != 4:
        print("usage: missed_rows.py CONFIG LOG CORNER", file=sys.stderr)
        return 2
    config, log, corner = argv[1:]
    print(f"missed_rows: reading {log} against {config}", file=sys.stderr)
    try:
        corners, rows = load_rows(config)
        if corner not in corners:
            raise RowsError(f"{config}: no corner {corner}")
        lines, judged = report(rows, read_log(log), corner)
    except RowsError as error:
        print(f"missed_rows: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if judged else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
