#!/usr/bin/env python3
"""Merges the fingers of Magic's extraction of lg_core into one device per schematic instance."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+")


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
    ports = {net.lower() for line in header if line.split()[:1] == [".subckt"] for net in line.split()[2:]}
    others, segments, chains = merge_resistors(others, lines, ports)
    summary = (f"* {sum(g['count'] for g in groups.values())} extracted fingers in {len(groups)} devices, "
               f"{dropped} dummies with source, drain and bulk on one net left out, "
               f"{segments} resistor segments in {chains} resistors")
    return "\n".join(["* Fingers merged by scripts/merge_fingers.py"] + header + [summary] + lines + others + footer) + "\n"


def merge_resistors(others, devices, ports):
    """Joins the segments that the layout draws of one poly resistor. A node between two segments
    of the same model, bulk and parameters, with no other device and no port on it, is dropped;
    the chain becomes one device of the summed length, and a capacitor on a dropped node moves to
    the nearer end of its chain. Returns the lines, the segments seen and the resistors made."""
    resistors, rest = [], []
    for line in others:
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 4 and RESISTOR.fullmatch(words[4]):
            values = parameters(words[5:])
            if "l" not in values:
                raise ValueError(f"resistor without a length: {line}")
            resistors.append({"name": words[0], "ends": [words[1].lower(), words[2].lower()],
                              "bulk": words[3].lower(), "model": words[4], "l": number(values.pop("l")),
                              "rest": tuple(sorted(values.items()))})
        else:
            rest.append(line)
    elsewhere = {net.lower() for line in devices + [line for line in rest if not line[0] in "Cc"]
                 for net in line.split()[1:5]}
    touching = {}
    for index, resistor in enumerate(resistors):
        for net in resistor["ends"]:
            touching.setdefault(net, []).append(index)

    def kind(index):
        resistor = resistors[index]
        return (resistor["model"], resistor["bulk"], resistor["rest"])

    inner = {net for net, found in touching.items()
             if len(found) == 2 and found[0] != found[1] and kind(found[0]) == kind(found[1])
             and net not in ports and net not in elsewhere}
    moved, merged, done = {}, [], set()
    for start, resistor in enumerate(resistors):
        if start in done or all(net in inner for net in resistor["ends"]):
            continue
        outer = next((net for net in resistor["ends"] if net not in inner), resistor["ends"][0])
        chain, nodes, index, net = [], [], start, outer
        while True:
            done.add(index)
            chain.append(resistors[index])
            ends = resistors[index]["ends"]
            net = ends[1] if ends[0] == net else ends[0]
            if net not in inner:
                break
            nodes.append(net)
            index = next(other for other in touching[net] if other != index)
        for position, node in enumerate(nodes, start=1):
            moved[node] = outer if 2 * position <= len(chain) else net
        values = " ".join(f"{name}={value}" for name, value in chain[0]["rest"])
        merged.append(f"{chain[0]['name']} {outer} {net} {chain[0]['bulk']} {chain[0]['model']} "
                      f"l={short(sum(one['l'] for one in chain))}" + (f" {values}" if values else ""))
    if len(done) != len(resistors):
        raise ValueError("a resistor chain closes on itself")
    lines = []
    for line in rest:
        words = line.split()
        if words[0][0] in "Cc":
            a, b = (moved.get(net.lower(), net) for net in words[1:3])
            if a.lower() == b.lower():
                continue
            line = " ".join([words[0], a, b] + words[3:])
        lines.append(line)
    return merged + lines, len(resistors), len(merged)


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
