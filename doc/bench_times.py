#!/usr/bin/env python3
"""CPU time per bench of a sign-off run."""

import os
import sys

START_FILES = ("run.log.cmd", "command.log.cmd")
HEADER = ("CPU time per bench. ngspice runs on one thread, so a run's wall time from its "
          "command file to its last log is its CPU time (a run that waited for a core reads long).")


class TimesError(Exception):
    """A run folder whose times cannot be read."""


def spec_folder(folder):
    """Return the folder that holds one subfolder per bench."""
    if not os.path.isdir(folder):
        raise TimesError(f"{folder}: no such folder")
    inner = os.path.join(folder, "spec")
    return inner if os.path.isdir(inner) else folder


def run_seconds(folder):
    """Return the seconds from a run's command file to its last log."""
    names = os.listdir(folder)
    starts = [name for name in START_FILES if name in names]
    if len(starts) != 1:
        raise TimesError(f"{folder}: {len(starts)} command files, not one")
    start = os.path.getmtime(os.path.join(folder, starts[0]))

    # every command file needs its log, written after it
    logs = []
    for name in names:
        if not name.endswith(".log.cmd"):
            continue
        log = os.path.join(folder, name[:-len(".cmd")])
        if not os.path.isfile(log):
            raise TimesError(f"{folder}: {name} has no log")
        if os.path.getmtime(log) < os.path.getmtime(os.path.join(folder, name)):
            raise TimesError(f"{folder}: {name[:-4]} is older than its command file")
        logs.append(os.path.getmtime(log))
    return max(logs) - start


def bench_runs(folder):
    """Return {bench: [seconds of each run]} for a spec folder."""
    spec = spec_folder(folder)
    times = {}
    for bench in sorted(os.listdir(spec)):
        top = os.path.join(spec, bench)
        if not os.path.isdir(top):
            continue
        runs = []
        for path, subfolders, names in os.walk(top):
            subfolders.sort()
            if any(name in names for name in START_FILES):
                runs.append(run_seconds(path))
                # A command bench's own tools may keep logs below its run folder.
                subfolders.clear()
        if not runs:
            raise TimesError(f"{top}: no runs")
        times[bench] = runs
    if not times:
        raise TimesError(f"{spec}: no bench folders")
    return times


def table(times):
    """Return the table's lines, the costliest bench first."""
    lines = [HEADER, "", f"{'bench':<16}{'runs':>6}{'s/run':>10}{'CPU min':>10}"]
    order = sorted(times, key=lambda bench: (-sum(times[bench]), bench))
    for bench in order:
        runs = times[bench]
        lines.append(f"{bench:<16}{len(runs):>6}{sum(runs) / len(runs):>10.1f}{sum(runs) / 60:>10.2f}")
    total = sum(sum(runs) for runs in times.values())
    count = sum(len(runs) for runs in times.values())
    lines.append(f"{'total':<16}{count:>6}{'':>10}{total / 60:>10.2f}")
    return lines


def main(argv):
    """Print the table for the folder that argv names."""
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/CONFIG[/spec]", file=sys.stderr)
        return 2
    print(f"bench_times: reading {argv[1]}", file=sys.stderr)
    try:
        times = bench_runs(argv[1])
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(times)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
