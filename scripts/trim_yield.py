#!/usr/bin/env python3
"""Yield of the trimmed-offset rows over a run of the trim bench, from its values.csv."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROWS = ("offset_trimmed_0c", "offset_trimmed_27c", "offset_trimmed_70c")


def limits(path):
    """Upper limit of each trimmed-offset row, from the locked limits."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text()).get("spec", [])}
    missing = [row for row in ROWS if row not in specs or "max" not in specs[row]]
    if missing:
        raise ValueError(f"no limit for {', '.join(missing)}")
    return {row: float(specs[row]["max"]) for row in ROWS}


def sample_values(lines):
    """Value of every row at every sample number; an unreadable line raises ValueError."""
    values = {row: {} for row in ROWS}
    reader = csv.DictReader(lines)
    for record in reader:
        if record.get("row") not in ROWS:
            continue
        match = re.fullmatch(r"tt sample (\d+)", record.get("where") or "")
        if not match:
            raise ValueError(f"unexpected place {record.get('where')!r} for {record['row']}")
        values[record["row"]][int(match.group(1))] = float(record["value"])
    return values


def summary(values, bounds, samples):
    """Printed lines and whether every sample has every row; a missing value counts as a failure."""
    lines = []
    complete = True
    for row in ROWS:
        found = values[row]
        missing = [sample for sample in range(1, samples + 1) if sample not in found]
        passing = sum(1 for sample in range(1, samples + 1) if found.get(sample, float("inf")) <= bounds[row])
        worst = max(found, key=found.get) if found else None
        worst_text = f", worst {found[worst]:.4g} mV at sample {worst}" if worst else ""
        lines.append(f"{row}: {passing} of {samples} at most {bounds[row]:g} mV ({100 * passing / samples:.1f} %){worst_text}")
        if missing:
            complete = False
            lines.append(f"{row}: no value for samples {', '.join(map(str, missing))}")
    return lines, complete


def main(argv):
    if len(argv) != 4:
        print("usage: trim_yield.py VALUES_CSV LIMITS_TOML SAMPLES", file=sys.stderr)
        return 2
    try:
        bounds = limits(argv[2])
        samples = int(argv[3])
        with open(argv[1], newline="") as handle:
            values = sample_values(handle)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1
    lines, complete = summary(values, bounds, samples)
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
