# belpac crossing runs

import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def describe(corner):
    params = corner.get("params", {})
    supplies = "/".join(str(value) for value in (corner["vdd"], params.get("vdrain"), params.get("vbias")))
    passives = f"R and C {corner['res']}" if "res" in corner else "R and C typical"
    return f"{corner['process']}, {corner['temp']} C, {supplies} V, {passives}"


def read_rows(text):
    # keep signoff's own verdict and the figure that leads its line
    found = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if not match:
            continue
        name, status, rest = match.groups()
        status = status.split()[0]
        value = float(rest.split()[0]) if status in ("met", "missed") else None
        found[name] = (value, status)
    return found


def cell(result):
    if result is None or result[0] is None:
        return "no value"
    value, status = result
    return f"{value:.4g}" + " MISS" * (status == "missed")


def limit(row):
    words = [f"{word} {row[word]:g}" for word in ("min", "max") if word in row]
    return " ".join(words + [row.get("unit", "")]).strip()


def print_table(rows, corners, results):
    header = ["Row", "Limit", *(corner["name"] for corner in corners)]
    lines = [[row["name"], limit(row), *(cell(results[corner["name"]].get(row["name"])) for corner in corners)] for row in rows]
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    for line in [header, ["-" * width for width in widths], *lines]:
        print("| " + " | ".join(word.ljust(width) for word, width in zip(line, widths)) + " |")


def main():
    parser = argparse.ArgumentParser(description="Run every bench of the crossing configuration once at each crossing.")
    parser.add_argument("--config", default="crossings/belpac_crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args()

    config = tomllib.loads(Path(args.config).read_text())
    corners, rows = config["corner"], config["spec"]
    benches = [bench["name"] for bench in config["bench"]]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # run every bench at one crossing at a time
    results = {}
    for number, corner in enumerate(corners, 1):
        name = corner["name"]
        print(f"crossing {number} of {len(corners)}: {name} ({describe(corner)})", flush=True)

        # Log the exit code only, because signoff sim exits non-zero on a missed row.
        command = ["signoff", "sim", args.config, *benches, "--corner", name, "--samples", "0",
                   "-j", str(args.jobs), "--out", str(out / name)]
        begun = time.monotonic()
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (out / f"{name}.log").write_text(done.stdout)
        results[name] = read_rows(done.stdout)
        statuses = [results[name].get(row["name"], (None, "none"))[1] for row in rows]
        print(f"  {statuses.count('met')} met, {statuses.count('missed')} missed, "
              f"{len(rows) - statuses.count('met') - statuses.count('missed')} without a value, "
              f"{time.monotonic() - begun:.0f} s, exit {done.returncode}, log {out / name}.log", flush=True)

    # print the figures, crossings across
    print()
    print_table(rows, corners, results)
    cells = [results[corner["name"]].get(row["name"]) for corner in corners for row in rows]
    missed = sum(1 for result in cells if result and result[1] == "missed")
    empty = sum(1 for result in cells if result is None or result[0] is None)
    print(f"\n{missed} missed and {empty} without a value, of {len(cells)} figures; "
          f"{len(corners)} crossings in {(time.monotonic() - started) / 60:.1f} minutes")
    return 1 if missed or empty else 0


if __name__ == "__main__":
    sys.exit(main())
