"""Merge parallel fingers of an extracted netlist."""

import sys
from collections import OrderedDict

AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def device(line):
    """Return the nets, model and parameters of a kit device line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1 or any("=" not in word for word in words[models[0] + 1:]):
        return None
    index = models[0]
    values = dict(word.lower().split("=", 1) for word in words[index + 1:])
    if "m" in values or "mult" in values:
        raise ValueError(f"already multiplied: {line.strip()}")
    return words[0], words[1:index], words[index], values


def canonical(nets, values):
    """Order a transistor's drain and source by name, with their areas, so both finger orientations match."""
    if len(nets) == 4 and nets[2] < nets[0]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        values = {SWAPPED.get(name, name): value for name, value in values.items()}
    return nets, values


def merge(lines):
    """Return the lines with every group of devices on the same nets, model and size as one device of m fingers."""
    groups, kept = OrderedDict(), []
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, nets, model, values = found
        nets, values = canonical(nets, values)
        key = (tuple(nets), model, values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(AREAS, 0.0), "values": values}
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        for area in AREAS:
            group["sums"][area] += float(values.get(area, 0))

    # write each group with its fingers' mean junction areas
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group, (nets, model, _, _) = groups[item], item
        values = dict(group["values"])
        for area in AREAS:
            if area in values:
                values[area] = f"{group['sums'][area] / group['count']:.6g}"
        words = [group["name"], *nets, model] + [f"{name}={value}" for name, value in values.items()] + [f"m={group['count']}"]
        out.append(" ".join(words) + "\n")
    return out


def main(source, target):
    """Merge the fingers of one extracted netlist into another file."""
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_parallel: no subcircuit in {source}")
    merged = merge(lines)
    before = sum(1 for line in lines if device(line))
    after = sum(1 for line in merged if device(line.replace(" m=", " x=")))
    print(f"merge_parallel: {before} devices merged to {after}")
    with open(target, "w") as handle:
        handle.writelines(merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    main(*sys.argv[1:])
