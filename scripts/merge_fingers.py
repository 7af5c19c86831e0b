#!/usr/bin/env python3
"""Merges the fingers of Magic's extraction of lg_core into one device per schematic instance."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parameters(words):
    values = {}
    for word in words:
        name, _, value = word.partition("=")
        values[name.lower()] = value
    return values


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * scale.get(suffix[:1], 1.0)


def short(value):
    return f"{value:.6g}"


# SCHEMATIC
def schematic_devices(path):
    """Flat MOS devices of the generated lg_core schematic, with nets named as Magic names them."""
    subcircuits, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        line = re.sub(r"\s*;.*$", "", line)
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            subcircuits[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subcircuits[current]["lines"].append(words)

    devices = []
    top = subcircuits["lg_core"]
    for words in top["lines"]:
        instance, nets, child = words[0].lower(), words[1:-1], words[-1]
        mapping = dict(zip(subcircuits[child]["ports"], nets))
        for device in subcircuits[child]["lines"]:
            if not MOS.fullmatch(device[5]):
                continue
            terminals = [mapping.get(net, f"{instance}_{net}").lower() for net in device[1:5]]
            values = parameters(device[6:])
            devices.append({
                "name": f"{instance}_{device[0].lower()}",
                "drain": terminals[0],
                "model": device[5],
                "terminals": terminals,
                "l": number(values["l"]),
            })
    return devices


# EXTRACTION
def group_key(model, terminals, l, finger_w):
    drain, gate, source, bulk = terminals
    return (model, tuple(sorted((drain, source))), gate, bulk, round(l, 4), round(finger_w, 4))


def merge(extracted_text, schematic):
    header, footer, others = [], [], []
    groups = OrderedDict()
    dropped = 0
    seen_subckt = False
    for line in logical_lines(extracted_text):
        words = line.split()
        if not words:
            continue
        lead = words[0].lower()
        if lead == ".subckt":
            seen_subckt = True
            header.append(line)
            continue
        if lead.startswith(".ends"):
            footer.append(line)
            continue
        if not seen_subckt or lead.startswith("*"):
            header.append(line)
            continue
        if lead.startswith("x") and len(words) > 5 and MOS.fullmatch(words[5]):
            terminals = [net.lower() for net in words[1:5]]
            values = {name: number(value) for name, value in parameters(words[6:]).items()}
            if len(set((terminals[0], terminals[2], terminals[3]))) == 1:
                dropped += 1
                continue
            nf = values.get("nf", 1.0)
            finger_w = values["w"] / nf
            key = group_key(words[5], terminals, values["l"], finger_w)
            drain, source = key[1]
            if terminals[0] != drain:
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            group = groups.setdefault(key, {"w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "count": 0})
            for name in ("w", "ad", "as", "pd", "ps"):
                group[name] += values.get(name, 0.0)
            group["nf"] += nf
            group["count"] += 1
            continue
        if lead[0] not in "xcr":
            raise ValueError(f"unexpected line in the extraction: {line}")
        others.append(line)

    names = {}
    for device in schematic:
        key_prefix = (device["model"], tuple(sorted((device["terminals"][0], device["terminals"][2]))),
                      device["terminals"][1], device["terminals"][3], round(device["l"], 4))
        names.setdefault(key_prefix, []).append(device)

    lines, used = [], set()
    for number_, (key, group) in enumerate(groups.items()):
        model, (drain, source), gate, bulk, l, finger_w = key
        matches = names.get((model, (drain, source), gate, bulk, l), [])
        name = "X" + "_".join(device["name"] for device in matches) if matches else f"Xm{number_}"
        if matches and matches[0]["drain"] != drain:
            drain, source = source, drain
            group["ad"], group["as"], group["pd"], group["ps"] = group["as"], group["ad"], group["ps"], group["pd"]
        if name.lower() in used:
            name = f"{name}_{number_}"
        used.add(name.lower())
        lines.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={short(group['w'])} l={short(l)} "
            f"nf={int(round(group['nf']))} ad={short(group['ad'])} as={short(group['as'])} "
            f"pd={short(group['pd'])} ps={short(group['ps'])}")
    summary = (f"* {sum(g['count'] for g in groups.values())} extracted fingers in {len(groups)} devices, "
               f"{dropped} dummies with source, drain and bulk on one net left out")
    return "\n".join(["* Fingers merged by scripts/merge_fingers.py"] + header + [summary] + lines + others + footer) + "\n"


def summary_line(text):
    return next(line for line in text.splitlines() if "extracted fingers" in line)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", help="Magic's netlist of lg_core")
    parser.add_argument("schematic", help="analog/lg_core.spice, for the device names")
    parser.add_argument("output")
    arguments = parser.parse_args()
    text = merge(Path(arguments.extracted).read_text(), schematic_devices(arguments.schematic))
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(summary_line(text), file=sys.stderr)


if __name__ == "__main__":
    main()
