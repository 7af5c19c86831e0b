#!/usr/bin/env python3
"""Types out a results table from a signoff run's spec/values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path


# CONFIGURATION

def load_config(path):
    """The configuration with its includes merged: corners and rows of every file, in order."""
    config = tomllib.loads(Path(path).read_text())
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    if "include" in config:
        included = load_config(config["include"])
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def drawn_cells(config):
    return {cell["name"] for cell in config["cell"] if cell.get("layout")}


def bench_cells(config, bench_name, candidates):
    """The drawn cells that a bench simulates: its cell list, or the levels its deck includes."""
    for bench in config["bench"]:
        if bench["name"] != bench_name:
            continue
        listed = bench.get("cell", [])
        text = " ".join(listed if isinstance(listed, list) else [listed])
        if "deck" in bench and Path(bench["deck"]).is_file():
            deck = Path(bench["deck"]).read_text()
            text += deck
            for included in re.findall(r"^\.include \$ROOT/(\S+)", deck, re.M):
                if Path(included).is_file() and not included.startswith("analog/"):
                    text += Path(included).read_text()
        levels = ("lg_ota", "lg_top")
        return {cell for cell in candidates if cell in text or (cell == "lg_core" and any(level in text for level in levels))}
    return set()


def read_values(run_dir):
    path = Path(run_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results_table: {path} is missing")
    values, sources = {}, {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
            sources.setdefault(row["row"], set()).add(row.get("netlist") or "")
    return values, sources


# CELLS

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def holds(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def cell(values, corner):
    """The figure at a corner; a row with samples or with bench settings (`at`) names the corner first."""
    chosen = [value for where, value in values if where == corner or where.startswith(corner + " ")]
    if not chosen:
        return ""
    if len(chosen) == 1:
        return f"{chosen[0]:.4g}"
    return f"{min(chosen):.4g} to {max(chosen):.4g} ({len(chosen)} samples)"


def status(spec, values):
    if not values:
        return "not measured"
    met = all(holds(spec, value) for _, value in values)
    return ("met" if met else "missed") + (" (stretch)" if spec.get("stretch") else "")


# TABLES

# benches whose figures come from no netlist of the circuit, or from a model of it
OTHER_SOURCES = {
    "model": "model, parameters from extracted lg_core",
    "logic": "RTL and gates in Icarus",
    "flow": "routed FSM in OpenROAD",
}


def source_text(config, spec, sources):
    """Extracted where the row's bench simulates a drawn cell, since signoff names a run with any
    schematic block in it a schematic run."""
    bench = spec["figure"].split(".")[0]
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    drawn = bench_cells(config, bench, drawn_cells(config))
    if drawn:
        return "extracted " + ", ".join(sorted(drawn))
    return ", ".join(sorted(s for s in sources.get(spec["name"], ()) if s))


def by_row(config, values, sources):
    corners = [corner["name"] for corner in config["corner"]]
    lines = ["| row | figure | limit | " + " | ".join(corners) + " | from | status |",
             "|---" * (len(corners) + 5) + "|"]
    for spec in config["spec"]:
        found = values.get(spec["name"], [])
        cells = " | ".join(cell(found, corner) for corner in corners)
        source = source_text(config, spec, sources) if found else ""
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit_text(spec)} | {cells} | {source} | "
                     f"{status(spec, found)} |")
    return lines


def by_corner(config, values):
    """One line a corner, one column a row that was measured; a miss is marked with an asterisk."""
    corners = [corner["name"] for corner in config["corner"]]
    specs = [spec for spec in config["spec"] if spec["name"] in values and not spec.get("stretch")]
    lines = ["| corner | " + " | ".join(spec["name"] for spec in specs) + " |", "|---" * (len(specs) + 1) + "|"]
    for corner in corners:
        cells = []
        for spec in specs:
            found = [value for where, value in values[spec["name"]]
                     if where == corner or where.startswith(corner + " ") and "sample" not in where]
            if not found:
                cells.append("")
                continue
            cells.append(" ".join(f"{value:.4g}" + ("" if holds(spec, value) else "*") for value in found))
        if any(cells):
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


# The locked rows' own words leave out a condition that their bench holds fixed; the datasheet
# names it, so that a reader does not take the row to cover the whole range.
DATASHEET_WORDS = {
    "dynamic_range": "full-scale rms over output noise from .noise, 10 Hz to 20 kHz, input common mode 0.4 V",
    "offset_trimmed_27c": "input offset after trim at 27 C, input common mode AVDD/2, worst of 0.72, 0.80 and 0.88 V",
    "function_gain": "whole circuit after its trim search: 1 kHz gain against 4, input common mode AVDD/2 "
                     "(0.2 V and 0.6 V in function_gain_cm_low and function_gain_cm_high)",
}


def datasheet(config, values, sources):
    """Minimum, typical (tt without mismatch, or the median of the samples) and maximum of each
    measured row over its corners and samples."""
    lines = ["| parameter | row | min | typ | max | limit | from |", "|---" * 7 + "|"]
    for spec in config["spec"]:
        found = values.get(spec["name"], [])
        if not found:
            continue
        numbers = [value for _, value in found]
        # tt without mismatch, also where the row sets a bench parameter ("tt incm_after=0.2")
        nominal = [value for where, value in found if where.split()[0] == "tt" and "sample" not in where]
        sampled = [value for where, value in found if "sample" in where]
        typical = f"{nominal[0]:.4g}" if nominal else f"{sorted(sampled)[len(sampled) // 2]:.4g}" if sampled else ""
        about = DATASHEET_WORDS.get(spec["name"]) or spec.get("about") or spec["name"].replace("_", " ")
        if spec.get("stretch"):
            about += " (stretch, gates nothing)"
        where = f"{len(numbers)} samples" if any("sample" in where for where, _ in found) else \
            f"{len(numbers)} corner" + ("s" if len(numbers) > 1 else "")
        if spec["figure"].split(".")[0] in ("logic", "flow"):
            where = "one run"
        lines.append(f"| {about} | {spec['name']} | {min(numbers):.4g} | {typical} | {max(numbers):.4g} | "
                     f"{limit_text(spec)} | {source_text(config, spec, sources)}, {where} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default="build/signoff/launchgain")
    parser.add_argument("--config", default="signoff/launchgain.toml")
    parser.add_argument("--by-corner", action="store_true", help="one line a corner")
    parser.add_argument("--datasheet", action="store_true", help="minimum, typical and maximum of each row")
    args = parser.parse_args(argv)

    config = load_config(args.config)
    values, sources = read_values(args.run_dir)
    if args.datasheet:
        lines = datasheet(config, values, sources)
    elif args.by_corner:
        lines = by_corner(config, values)
    else:
        lines = by_row(config, values, sources)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
