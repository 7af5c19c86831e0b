#!/usr/bin/env python3
"""Draws lg_core (the OTA and its CMFB) on SKY130 from the leaf netlists, and writes its GDS."""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("lg_input", "lg_stage2", "lg_cmfb")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "urpm": (79, 20), "label3": (70, 5),
}

# PLACEMENT
# Bands are stacked from the bottom up, each with its buses above it. A segment is one diffusion
# row in its own guard ring; "name:k/n" takes k/n of a device's fingers, or of its width when it has
# one finger. A stack is cut into rows of at most that many um in one ring, each row with its lines
# over it. Where the first device of a row has its drains outermost (ad above as in the netlist), the
# row ends in drain strips of that device, or in turns of the first two when they have equal fingers.
BANDS = [
    {"mim": ["xstage2.xccp", "xinput.xcvs", "xinput.xcvsh", "xstage2.xccn", "xcmfb.xci1", "xcmfb.xci2"]},
    {"res": [["xinput.xrsh1", "xinput.xrsh2"], ["xstage2.xrzp"], ["xstage2.xrzn"], ["xcmfb.xrg"],
             ["xcmfb.xrk"], ["xcmfb.xrl"], ["xcmfb.xro"], ["xcmfb.xrp"]]},
    {"stack": ["xstage2.xm7p", "xcmfb.xmcd", "xstage2.xm7n"], "length": 340},
    {"segments": [["xinput.xmsf"], ["xinput.xmssh"], ["xinput.xmst", "xcmfb.xmta", "xcmfb.xmtb"],
                  ["xinput.xma1", "xinput.xma2", "xinput.xmb1", "xinput.xmb2"],
                  ["xinput.xmeq"], ["xstage2.xmeq"]]},
    {"segments": [["xcmfb.xmk"], ["xcmfb.xml"], ["xcmfb.xmo"], ["xcmfb.xmp"], ["xcmfb.xmz"]]},
    {"isolated": [["xinput.xmrp:1/2", "xinput.xmip:1/2"], ["xinput.xmrn:1/2", "xinput.xmin:1/2"],
                  ["xinput.xmrn:1/2", "xinput.xmin:1/2"], ["xinput.xmrp:1/2", "xinput.xmip:1/2"]]},
    {"isolated": [["xcmfb.xmc1:1/2"], ["xcmfb.xmc2:1/2"], ["xcmfb.xmc3:1/2"], ["xcmfb.xmc4:1/2"],
                  ["xcmfb.xmc4:1/2"], ["xcmfb.xmc3:1/2"], ["xcmfb.xmc2:1/2"], ["xcmfb.xmc1:1/2"]]},
    {"stack": ["xcmfb.xmx", "xcmfb.xmq"], "length": 280},
    {"stack": ["xcmfb.xmy", "xcmfb.xmm"], "length": 280},
    {"stack": ["xstage2.xm6p", "xinput.xmdp", "xinput.xmxn"], "length": 440},
    {"stack": ["xstage2.xm6n", "xinput.xmdn", "xinput.xmxp"], "length": 440},
    {"stack": ["xinput.xmbp", "xinput.xmbn"], "length": 440},
    {"stack": ["xinput.xmpr", "xinput.xmpsh", "xcmfb.xmsb"], "length": 440},
    {"stack": ["xinput.xmfp"], "length": 440},
    {"stack": ["xinput.xmfn"], "length": 440},
]

# RULES (um)
GRID = 0.005
SD = 0.29                     # source/drain strip between gates, as the netlists' as and ad
DUMMY_STRIP = 0.34            # source/drain strip of a dummy
DUMMY_GAP = 0.3               # diffusion gap between a row and its dummy
RING = 0.35                   # tap ring width
RING_GAP = 0.5                # diffusion to ring
BUS, BUS_PITCH = 0.4, 0.8     # met2 buses above a band
LINE, LINE_PITCH = 0.28, 0.42 # met2 lines over a stack row
STACK_HEIGHT = 24.0           # every p-diffusion within 15 um of an n-tap (LU.3)
STACK_GAP = 1.2               # gate heads to the next row's diffusion
TRUNK, TRUNK_PITCH = 0.5, 1.0 # met3 trunks
SEGMENT_GAP = 3.0
BAND_GAP = 2.5
ISOLATED_GAP = 7.0            # around a deep n-well
PWELL_MARGIN = 0.4            # p+ ring to the n-well around an isolated p-well
DNWELL_MARGIN = 1.5           # isolated p-well to the deep n-well edge
RES_SEGMENT = 30.0
RES_PITCH = 1.2
MIM_MARGIN = 0.5


def nm(value):
    return int(round(value / GRID)) * int(GRID * 1000)


# NETLIST

def subcircuits(path):
    """{name: (ports, [(instance, nodes, model, values)])} of a SPICE file."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1].lower(), ([word.lower() for word in words[2:]], []))
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current[1].append((words[0].lower(), nodes[:-1], nodes[-1], values))
    return found


def flat_devices():
    """The devices of lg_core by instance path, with the leaves' sizes as they stand now."""
    leaves = {}
    for leaf in LEAVES:
        leaves |= subcircuits(ROOT / "analog" / f"{leaf}.spice")
    core_ports, top = subcircuits(ROOT / "analog" / "lg_core.spice")["lg_core"]
    devices = {}
    for instance, nodes, child, _ in top:
        ports, found = leaves[child]
        outer = dict(zip(ports, nodes))
        for element, inner, model, values in found:
            key = f"{instance}.{element}"
            devices[key] = {"name": key, "nets": [outer.get(net, f"{instance}.{net}") for net in inner],
                            "model": model.replace("sky130_fd_pr__", ""),
                            **{word: float(value) for word, value in values.items() if word in ("w", "l", "nf", "as", "ad")}}
    return core_ports, devices


# SHAPES

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lg_core")
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.wells = []  # (kind, bulk net, or band and bulk net, ring box)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def region(self, layer, region):
        self.top.shapes(self.index[layer]).insert(region)

    def label(self, text, x, y):
        self.top.shapes(self.index["label3"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cut(self, layer, x, y, size):
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x, y0, y1, size, pitch):
        """A column of cuts centred on x between y0 and y1."""
        count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            self.cut(layer, x, start + n * pitch, size)
        return start - size / 2, start + (count - 1) * pitch + size / 2

    def cuts_row(self, layer, y, x0, x1, size, pitch):
        count = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            self.cut(layer, start + n * pitch, y, size)

    def ring(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)


class Column:
    """A wire that rises from a device to its net's bus: met1, or a MIM plate's met3 or met4."""

    def __init__(self, net, x, bottom, kind="met1", top=None, gate=False):
        self.net, self.x, self.bottom, self.kind = net, x, bottom, kind
        self.top, self.gate = top if top is not None else bottom + 0.29, gate


# FINGERS

def fingers_of(devices, entry):
    name, _, share = entry.partition(":")
    device = devices[name]
    count = int(device.get("nf", 1))
    if share:
        part, whole = map(int, share.split("/"))
        if count == 1:
            return {**device, "w": device["w"] * part / whole}, 1
        assert count * part % whole == 0, f"{entry}: {count} fingers do not split into {whole}"
        count = count * part // whole
    return device, count


def row_device(devices, entries):
    return fingers_of(devices, entries[0])[0]


def end_names(devices, entries):
    """Devices whose drains end a row, in turn, or none where the row's sources may end it."""
    first, count = fingers_of(devices, entries[0])
    if first.get("ad", 0.0) <= first.get("as", 0.0):
        return []
    names = [first["name"]]
    if len(entries) > 1:
        second, other = fingers_of(devices, entries[1])
        if other == count and second["name"] != first["name"]:
            names.append(second["name"])
    return names


def units(devices, entries):
    """Fingers paired on shared drains, in an interdigitated order, and the odd ones left alone."""
    pairs, lone = [], []
    for entry in entries:
        device, count = fingers_of(devices, entry)
        for n in range(count // 2):
            pairs.append(((n + 0.5) / (count // 2), device, device))
        if count % 2:
            match = next((one for one in lone if one["nets"][0] == device["nets"][0]), None)
            if match:
                lone.remove(match)
                pairs.append((0.5, match, device))
            else:
                lone.append(device)
    pairs.sort(key=lambda pair: pair[0])
    return [pair[1:] for pair in pairs], lone


def finger_rows(devices, entries, limit=None):
    """Each row as its regions' nets and its gates (device or None for a dummy, gate net, L)."""
    pairs, lone = units(devices, entries)
    source = {one["nets"][2] for pair in pairs for one in pair} | {one["nets"][2] for one in lone}
    assert len(source) == 1, f"{entries}: one source net is needed in a row, found {source}"
    source = source.pop()
    span = sum(one["l"] + SD for pair in pairs for one in pair) + sum(one["l"] + SD for one in lone)
    count = 1 if not limit else max(math.ceil(span / limit), math.ceil(len(lone) / 2))
    turns = end_names(devices, entries)
    rows = []
    for index in range(count):
        share = pairs[len(pairs) * index // count: len(pairs) * (index + 1) // count]
        ends = lone[2 * index: 2 * index + 2]
        if turns and not ends:
            name = turns[index % len(turns)]
            split = next((pair for pair in share if pair[0]["name"] == pair[1]["name"] == name), None)
            if split:
                share.remove(split)
                ends = list(split)
        regions, gates = [], []
        if ends:
            regions.append(ends[0]["nets"][0])
            gates.append((ends[0], ends[0]["nets"][1], ends[0]["l"]))
        regions.append(source)
        for first, second in share:
            gates.append((first, first["nets"][1], first["l"]))
            regions.append(first["nets"][0])
            gates.append((second, second["nets"][1], second["l"]))
            regions.append(source)
        if len(ends) > 1:
            gates.append((ends[1], ends[1]["nets"][1], ends[1]["l"]))
            regions.append(ends[1]["nets"][0])
        rows.append((regions, gates))
    return rows


def finger_width(device):
    return round(device["w"] / device.get("nf", 1) / GRID) * GRID


def draw_row(drawing, regions, gates, device, left, bottom):
    """One diffusion row between two dummies, its lower left corner at (left, bottom).
    Returns its contacts as columns, and its right edge and top (the gate heads)."""
    model, bulk = device["model"], device["nets"][3]
    width = finger_width(device)
    strip = max(SD, 0.86 - min(length for _, _, length in gates))
    # Each dummy stands on its own diffusion with every terminal on the bulk. Magic gives a device
    # whose source and drain share a node the whole node's junction area, so a dummy on a signal
    # net would put that net's junctions on the wrong well.
    dummy = [max(DUMMY_STRIP, 0.86 - gates[0][2]), max(DUMMY_STRIP, 0.86 - gates[-1][2])]
    island = 2 * dummy[0] + gates[0][2]
    start = left + island + DUMMY_GAP
    region_x, x = [], start
    for n, net in enumerate(regions):
        region_x.append(x + strip / 2)
        x += strip + (gates[n][2] if n < len(gates) else 0)
    end = x
    right = end + DUMMY_GAP + 2 * dummy[1] + gates[-1][2]
    top = bottom + width
    drawing.box("diff", start, bottom, end, top)
    drawing.box("diff", left, bottom, left + island, top)
    drawing.box("diff", right - (2 * dummy[1] + gates[-1][2]), bottom, right, top)
    strips = [(net, centre, strip) for net, centre in zip(regions, region_x)]
    poly = [(start_x, length, net) for start_x, (_, net, length) in zip((centre + strip / 2 for centre in region_x), gates)]
    for origin, length, side in ((left, gates[0][2], dummy[0]), (end + DUMMY_GAP, gates[-1][2], dummy[1])):
        strips += [(bulk, origin + side / 2, side), (bulk, origin + side + length + side / 2, side)]
        poly.append((origin + side, length, bulk))
    columns = []

    # source and drain strips
    for net, centre, _ in strips:
        low, high = drawing.cuts("licon", centre, bottom + 0.06, top - 0.06, 0.17, 0.34)
        drawing.box("li", centre - 0.165, low - 0.08, centre + 0.165, high + 0.08)
        low, high = drawing.cuts("mcon", centre, low, high, 0.17, 0.36)
        columns.append(Column(net, centre, low - 0.06, top=high + 0.06))

    # gates
    head = top + 0.35
    for origin, length, net in poly:
        centre = origin + length / 2
        half = max(length / 2, 0.165)
        drawing.box("poly", origin, bottom - 0.13, origin + length, head + 0.25)
        drawing.box("poly", centre - half, head - 0.08, centre + half, head + 0.25)
        drawing.cut("licon", centre, head + 0.085, 0.17)
        drawing.cut("mcon", centre, head + 0.085, 0.17)
        drawing.box("li", centre - 0.165, head - 0.08, centre + 0.165, head + 0.25)
        columns.append(Column(net, centre, head - 0.06, top=head + 0.23, gate=True))
    # npc encloses every gate contact by 0.1 um (licon.15); a gate under 0.17 um long has a contact
    # wider than its poly, so the contact, not the poly, sets the box's ends
    spans = [(min(origin, origin + length / 2 - 0.085), max(origin + length, origin + length / 2 + 0.085))
            for origin, length, _ in poly]
    drawing.box("npc", min(low for low, _ in spans) - 0.1, head - 0.1, max(high for _, high in spans) + 0.1, head + 0.27)

    # implants and threshold
    drawing.box("psdm" if model.startswith("pfet") else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if "lvt" in model:
        drawing.box("lvtn", left - 0.18, bottom - 0.31, right + 0.18, head + 0.43)
    return columns, right, head + 0.25


def draw_fingers(drawing, regions, gates, device, x0, y0):
    """One diffusion row in its own tap ring, the ring's lower left corner at (x0, y0)."""
    columns, right, top = draw_row(drawing, regions, gates, device, x0 + RING + RING_GAP, y0 + RING + 0.45)
    x1, y1 = right + RING_GAP + RING, top + 0.3 + RING
    draw_ring(drawing, x0, y0, x1, y1, "nsdm" if device["model"].startswith("pfet") else "psdm")
    columns.append(Column(device["nets"][3], x0 + RING / 2, y1 - RING / 2 - 0.145))
    drawing.cut("mcon", x0 + RING / 2, y1 - RING / 2, 0.17)
    return columns, (x0, y0, x1, y1)


def draw_ring(drawing, x0, y0, x1, y1, implant):
    drawing.ring("tap", x0, y0, x1, y1, RING)
    drawing.ring("li", x0, y0, x1, y1, RING)
    middle = RING / 2
    drawing.cuts_row("licon", y0 + middle, x0 + RING + 0.1, x1 - RING - 0.1, 0.17, 0.5)
    drawing.cuts_row("licon", y1 - middle, x0 + RING + 0.1, x1 - RING - 0.1, 0.17, 0.5)
    drawing.cuts("licon", x0 + middle, y0 + RING + 0.1, y1 - RING - 0.1, 0.17, 0.5)
    drawing.cuts("licon", x1 - middle, y0 + RING + 0.1, y1 - RING - 0.1, 0.17, 0.5)
    outer = db.Region(db.Box(nm(x0 - 0.125), nm(y0 - 0.125), nm(x1 + 0.125), nm(y1 + 0.125)))
    inner = db.Region(db.Box(nm(x0 + RING + 0.125), nm(y0 + RING + 0.125), nm(x1 - RING - 0.125), nm(y1 - RING - 0.125)))
    drawing.region(implant, outer - inner)


# RESISTORS

def draw_resistors(drawing, devices, chain, x0, y0):
    """A chain of res_xhigh_po_0p35 in series, each cut into an even number of segments joined in li."""
    width, head = 0.35, 2.1
    segments = []
    for name in chain:
        device = devices[name]
        count = max(2, 2 * math.ceil(device["l"] / RES_SEGMENT / 2))
        each = [round(device["l"] / count / GRID) * GRID] * (count - 1)
        segments += [(device, length) for length in [*each, round((device["l"] - sum(each)) / GRID) * GRID]]
    longest = max(length for _, length in segments)
    bottom = y0 + RING + 3.0
    x = x0 + RING + 1.5
    for n, (device, length) in enumerate(segments):
        high = bottom + length
        drawing.box("poly", x, bottom - head, x + width, high + head)
        drawing.box("polyres", x, bottom, x + width, high)
        drawing.box("licon", x + 0.08, bottom - 2.08, x + width - 0.08, bottom - 0.08)
        drawing.box("licon", x + 0.08, high + 0.08, x + width - 0.08, high + 2.08)
        drawing.box("li", x, bottom - 2.16, x + width, bottom)
        drawing.box("li", x, high, x + width, high + 2.16)
        if n % 2:
            drawing.box("li", x - RES_PITCH, bottom - 2.16, x + width, bottom - 2.16 + 0.5)
        elif n:
            drawing.box("li", x - RES_PITCH, high, x + width, high + 0.5)
        x += RES_PITCH
    left, right = x0 + RING + 1.5, x - RES_PITCH + width
    drawing.box("urpm", left - 0.46, bottom - 2.3, right + 0.46, bottom + longest + 2.3)
    drawing.box("psdm", left - 0.11, bottom - 2.21, right + 0.11, bottom + longest + 2.21)
    drawing.box("npc", left - 0.095, bottom - 2.195, right + 0.095, bottom + longest + 2.195)
    ends = [(segments[0][0]["nets"][0], left, segments[0][1]), (segments[-1][0]["nets"][1], right - width, segments[-1][1])]
    columns = []
    for net, x, length in ends:
        low, _ = drawing.cuts("mcon", x + width / 2, bottom + length + 0.1, bottom + length + 2.06, 0.17, 0.36)
        columns.append(Column(net, x + width / 2, low - 0.06))
    x1, y1 = right + 1.5 + RING, bottom + longest + head + 1.0 + RING
    draw_ring(drawing, x0, y0, x1, y1, "psdm")
    columns.append(Column(segments[0][0]["nets"][2], x0 + RING / 2, y1 - RING / 2 - 0.145))
    drawing.cut("mcon", x0 + RING / 2, y1 - RING / 2, 0.17)
    return columns, (x0, y0, x1, y1)


# MIM CAPACITORS

def draw_mim(drawing, device, x0, y0):
    """cap_mim_m3_1 with its plates brought up as a met3 and a met4 column. Top plate first."""
    width, length = device["w"], device["l"]
    top_net, bottom_net = device["nets"][:2]
    left, low = x0 + MIM_MARGIN, y0 + MIM_MARGIN
    drawing.box("capm", left, low, left + width, low + length)
    drawing.box("met3", x0, y0, left + width + MIM_MARGIN, low + length + MIM_MARGIN)
    drawing.box("met4", left + 0.2, low + 0.2, left + width - 0.2, low + length - 0.2)
    for row in range(int((length - 1.0) / 1.5) + 1):
        for column in range(int((width - 1.0) / 1.5) + 1):
            drawing.cut("via3", left + 0.6 + column * 1.5, low + 0.6 + row * 1.5, 0.2)
    columns = (Column(top_net, left + width - 1.5, low + length - 0.4, "met4"),
               Column(bottom_net, x0 + 1.0, low + length, "met3"))
    return columns, (x0, y0, left + width + MIM_MARGIN, low + length + MIM_MARGIN + 1.5)


# FLOOR PLAN

def build(output):
    ports, devices = flat_devices()
    drawing = Drawing()
    bands = expand(devices)
    used = {}
    for index, band in enumerate(bands):
        for net in band_nets(devices, band):
            used.setdefault(net, set()).add(index)
    trunked = sorted({net for net, where in used.items() if len(where) > 1} | set(ports),
                     key=lambda net: (net not in ("vss", "avdd"), net not in ports, net))
    trunk_x = {net: TRUNK_PITCH * (n + 0.5) for n, net in enumerate(trunked)}
    start_x = TRUNK_PITCH * len(trunked) + 3.0
    y, spans, stack = 0.0, {net: [] for net in trunked}, {}
    for index, band in enumerate(bands):
        if "isolated" in band or (index and "isolated" in bands[index - 1]):
            y += ISOLATED_GAP - BAND_GAP
        if "row" in band:
            y = draw_stack_row(drawing, devices, band, start_x, y, stack, trunk_x, spans)
            continue
        columns, boxes = draw_band(drawing, devices, band, start_x, y)
        top = max(box[3] for box in boxes)
        nets = list(dict.fromkeys(column.net for column in columns))
        levels = {net: top + 0.8 + BUS_PITCH * n for n, net in enumerate(nets)}
        for column in columns:
            if column.kind == "met1":
                draw_column(drawing, column, levels[column.net])
            else:
                draw_plate_column(drawing, column, levels[column.net])
        draw_lines(drawing, columns, levels, BUS, trunk_x, spans)
        y = max(levels.values()) + BUS / 2 + BAND_GAP
    for net, levels in spans.items():
        x = trunk_x[net]
        drawing.box("met3", x - TRUNK / 2, min(levels) - 0.3, x + TRUNK / 2, max(levels) + 0.3)
        if net in ports:
            drawing.label(net, x, (min(levels) + max(levels)) / 2)
    junctions = draw_wells(drawing)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.top.dbbox()
    print(f"lg_core: {box.width():.1f} x {box.height():.1f} um, {len(devices)} devices")
    for net, (area, perimeter) in sorted(junctions.items()):
        print(f"  isolated p-well on {net}: {area:.0f} um^2, {perimeter:.0f} um")


def draw_column(drawing, column, level):
    half = 0.165 if column.gate and level < column.top else 0.145
    drawing.box("met1", column.x - half, min(column.bottom, level - 0.16), column.x + half, max(column.top, level + 0.16))
    drawing.cut("via1", column.x, level, 0.15)


def draw_lines(drawing, columns, levels, width, trunk_x, spans):
    """A met2 line for each net, from its trunk (if any) to its last column."""
    for net, level in levels.items():
        places = [column.x for column in columns if column.net == net]
        x0 = trunk_x[net] - 0.3 if net in trunk_x else min(places) - 0.3
        drawing.box("met2", x0, level - width / 2, max(max(places) + 0.3, x0 + 1.0), level + width / 2)
        if net in trunk_x:
            drawing.cut("via2", trunk_x[net], level, 0.2)
            spans[net].append(level)


def draw_stack_row(drawing, devices, band, x0, y, stack, trunk_x, spans):
    """A row of a stack: rows share one tap ring and carry their own met2 lines over the
    diffusion, which keeps the well small. Returns the next band's bottom."""
    entries, (regions, gates) = band["row"]
    device = row_device(devices, entries)
    width = finger_width(device)
    if band["index"] == 0:
        stack.clear()
        stack.update(base=y, bottom=y + RING + 0.6, right=x0)
    bottom = stack["bottom"]
    columns, right, head_top = draw_row(drawing, regions, gates, device, x0 + RING + RING_GAP, bottom)
    gate_net = max({one[1] for one in gates}, key=lambda net: sum(one[1] == net for one in gates))
    # The o1 nodes must couple little to each other and to the outputs: the source line lies between
    # a matched pair of drains or else next to the gate line, the longest drain line lies lowest,
    # and the lines spread over the row.
    source = source_of(regions)
    counts = {net: sum(column.net == net for column in columns) for net in dict.fromkeys(column.net for column in columns)}
    drains = sorted((net for net in counts if net not in (gate_net, source)), key=counts.get)
    if len(drains) > 1 and counts[drains[-1]] == counts[drains[-2]]:
        lower = [drains[-1], source, *drains[:-1]]
    else:
        lower = [source, *drains] if source != gate_net else drains
    slots = None
    for high, low in ((width - 0.2, 0.0), (width - 0.2, -0.25), (width, -0.25)):
        step = min(1.0, (high - low) / (len(lower) - 1)) if len(lower) > 1 else 1.0
        if step >= LINE_PITCH - 1e-9:
            slots = [bottom + round((high - step * n) / GRID) * GRID for n in range(len(lower))]
            break
    assert slots, f"{entries}: too many nets for a row of w={width}"
    levels = {gate_net: bottom + width + LINE_PITCH, **dict(zip(lower, slots))}
    for column in columns:
        draw_column(drawing, column, levels[column.net])
    draw_lines(drawing, columns, levels, LINE, trunk_x, spans)
    stack["right"] = max(stack["right"], right)
    stack["bottom"] = bottom + width + STACK_GAP
    if band["index"] < band["count"] - 1:
        return y
    x1, y1 = stack["right"] + RING_GAP + RING, head_top + 0.3 + RING
    pfet = device["model"].startswith("pfet")
    draw_ring(drawing, x0, stack["base"], x1, y1, "nsdm" if pfet else "psdm")
    if "lvt" in device["model"]:
        drawing.box("lvtn", x0 + RING + RING_GAP - 0.18, stack["base"] + RING + 0.6 - 0.31, stack["right"] + 0.18, head_top + 0.18)
    bulk = Column(device["nets"][3], x0 + RING / 2, stack["base"] + 0.03, top=stack["base"] + 0.32)
    drawing.cut("mcon", x0 + RING / 2, stack["base"] + RING / 2, 0.17)
    draw_column(drawing, bulk, stack["base"] + RING / 2)
    draw_lines(drawing, [bulk], {bulk.net: stack["base"] + RING / 2}, LINE, trunk_x, spans)
    if pfet:
        drawing.wells.append(("nwell", device["nets"][3], (x0, stack["base"], x1, y1)))
    return y1 + BAND_GAP


def source_of(regions):
    return max(set(regions), key=regions.count)


def expand(devices):
    """Bands as drawn: a stack becomes one band a row."""
    bands = []
    for band in BANDS:
        if "stack" in band:
            rows = finger_rows(devices, band["stack"], band["length"])
            width = finger_width(row_device(devices, band["stack"]))
            most = max(1, int(STACK_HEIGHT / (width + STACK_GAP)))
            rings = math.ceil(len(rows) / most)
            for ring in range(rings):
                part = rows[len(rows) * ring // rings: len(rows) * (ring + 1) // rings]
                bands += [{"row": (band["stack"], row), "index": n, "count": len(part)} for n, row in enumerate(part)]
        else:
            bands.append(band)
    return bands


def band_nets(devices, band):
    found = []
    for entries in [*band.get("segments", []), *band.get("isolated", []), *band.get("res", []), band.get("mim", [])]:
        for entry in entries:
            found += devices[entry.partition(":")[0]]["nets"]
    if "row" in band:
        found += [net for net in band["row"][1][0]] + [gate[1] for gate in band["row"][1][1]]
        found.append(devices[band["row"][0][0].partition(":")[0]]["nets"][3])
    return set(found)


def draw_band(drawing, devices, band, x, y):
    columns, boxes = [], []
    if "mim" in band:
        for name in band["mim"]:
            more, box = draw_mim(drawing, devices[name], x + 2.0, y)
            columns += more
            boxes.append(box)
            x = box[2] + 4.0
        return columns, boxes
    if "res" in band:
        for chain in band["res"]:
            more, box = draw_resistors(drawing, devices, chain, x, y)
            columns += more
            boxes.append(box)
            x = box[2] + SEGMENT_GAP
        return columns, boxes
    isolated = "isolated" in band
    offset = DNWELL_MARGIN + PWELL_MARGIN if isolated else 0.0
    x += offset
    for entries in band.get("segments") or band.get("isolated"):
        regions, gates = finger_rows(devices, entries)[0]
        device = row_device(devices, entries)
        more, box = draw_fingers(drawing, regions, gates, device, x, y + offset)
        columns += more
        boxes.append(box)
        if device["model"].startswith("pfet"):
            drawing.wells.append(("nwell", device["nets"][3], box))
        elif isolated:
            drawing.wells.append(("pwell", (id(band), device["nets"][3]), box))
        x = box[2] + (2.5 if isolated else SEGMENT_GAP)
    if isolated:
        frame = frame_box(boxes)
        draw_ring(drawing, frame[0] + 0.3, frame[1] + 0.3, frame[2] - 0.3, frame[3] - 0.3, "nsdm")
        columns.insert(0, Column("avdd", frame[0] + 0.3 + RING / 2, frame[3] - 0.3 - RING / 2 - 0.145))
        drawing.cut("mcon", frame[0] + 0.3 + RING / 2, frame[3] - 0.3 - RING / 2, 0.17)
        boxes.append(frame)
    return columns, boxes


def frame_box(boxes):
    margin = PWELL_MARGIN + DNWELL_MARGIN
    return (min(box[0] for box in boxes) - margin, min(box[1] for box in boxes) - margin,
            max(box[2] for box in boxes) + margin, max(box[3] for box in boxes) + margin)


def draw_plate_column(drawing, column, level):
    """The bottom plate's met3 runs straight to its bus. The top plate's met4 lands on a met3 pad
    there, which must stay 1.2 um from the bottom plate (capm.2b)."""
    x = column.x
    if column.kind == "met3":
        drawing.box("met3", x - 0.5, column.bottom, x + 0.5, level + 0.3)
        drawing.cut("via2", x, level, 0.2)
        return
    drawing.box("met4", x - 1.1, column.bottom, x - 0.1, level + 0.4)
    drawing.box("met3", x - 1.1, level - 0.4, x + 0.5, level + 0.4)
    drawing.cut("via3", x - 0.6, level, 0.2)
    drawing.cut("via2", x, level, 0.2)


def draw_wells(drawing):
    """N-wells around the pfet rings of each bulk net; each isolated band's deep n-well with its
    n-well frame. Returns {bulk net: (area, perimeter)} of the isolated p-wells."""
    by_net = {}
    for kind, key, box in drawing.wells:
        if kind == "nwell":
            by_net.setdefault(key, []).append(box)
    for boxes in by_net.values():
        drawing.box("nwell", min(b[0] for b in boxes) - 0.3, min(b[1] for b in boxes) - 0.3,
                    max(b[2] for b in boxes) + 0.3, max(b[3] for b in boxes) + 0.3)
    bands, junctions = {}, {}
    for kind, key, box in drawing.wells:
        if kind == "pwell":
            bands.setdefault(key[0], []).append((key[1], box))
    for pieces in bands.values():
        frame = frame_box([box for _, box in pieces])
        drawing.box("dnwell", *frame)
        holes = db.Region()
        for net, box in pieces:
            hole = db.Box(nm(box[0] - PWELL_MARGIN), nm(box[1] - PWELL_MARGIN), nm(box[2] + PWELL_MARGIN), nm(box[3] + PWELL_MARGIN))
            holes.insert(hole)
            area, perimeter = junctions.get(net, (0.0, 0.0))
            junctions[net] = (area + hole.area() * 1e-6, perimeter + hole.perimeter() * 1e-3)
        outer = db.Region(db.Box(nm(frame[0] - 0.4), nm(frame[1] - 0.4), nm(frame[2] + 0.4), nm(frame[3] + 0.4)))
        drawing.region("nwell", outer - holes)
    return junctions


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "lg_core.gds"))
