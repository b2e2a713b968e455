#!/usr/bin/env python3
# Front end layout

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

GRID = 0.005
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
POLY, CONT, THICK_OXIDE = (5, 0), (6, 0), (44, 0)
LABEL = 25
PAD = 0.195
STRIP_PITCH = 0.8
WIDE_STRIP_PITCH = 1.2
TRACK_PITCH = 0.6
ROW_PITCH = 9.0
COLUMN_PITCH = 7.2
BUS_PITCH = 1.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Netlists

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumkg])?", text.lower())
    return float(match[1]) * scale.get(match[2], 1) if match else None


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        name = None
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                cells[name] = {"ports": [w.lower() for w in words[2:]], "devices": []}
            elif head.startswith(".ends"):
                name = None
            elif name:
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                cells[name]["devices"].append({"name": head, "nodes": nodes[:-1], "model": nodes[-1], "params": params})
    return cells


def units(device):
    """A device's copies: m separate instances in the layout."""
    return int(number(device["params"].get("m", "1")))


# Kit cells

def variant_of(device, npn_pcell=False):
    """(variant name, PCell, parameters) for a device drawn by a kit PCell; None for the fixed npn13G2."""
    model, params = device["model"], device["params"]
    if model == "npn13g2":
        count = int(params.get("nx", "1"))
        return None if count == 1 and not npn_pcell else (f"npn13G2_nx{count}", "npn13G2", {"Nx": count})
    pcell = {"rsil": "rsil", "rppd": "rppd", "cap_cmim": "cmim", "sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV"}.get(model)
    if pcell is None:
        sys.exit(f"frontend: no layout for {device['name']} ({model})")
    keys = {"w": params["w"], "l": params["l"]} | ({"ng": params.get("ng", "1")} if "mos" in model else {})
    name = pcell + "_" + "_".join(f"{key}{value}" for key, value in keys.items()).replace(".", "p")
    return name, pcell, keys


def make_variants(wanted, target):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    listed = sorted({tuple(json.dumps(part) for part in one) for one in wanted})
    spec = json.dumps([[json.loads(part) for part in one] for one in listed])
    subprocess.run([python, str(ROOT / "layout" / "pcells.py"), str(target), spec], check=True)
    return gdstk.read_gds(str(target))


def rectangles(cell, layer):
    return sorted(((snap(x0), snap(y0), snap(x1), snap(y1)) for (x0, y0), (x1, y1) in
                   (polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)),
                  key=lambda box: (box[0], box[1]))


class Drawing:
    """A gdstk cell with wires, vias and placed kit cells."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def pad(self, metal, x, y, half=PAD):
        self.box(METAL[metal], x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        for metal in range(low, high + 1):
            self.pad(metal, x, y)
        for cut in range(low, high):
            self.box(CUT[cut], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def hwire(self, metal, x0, x1, y, width=0.3):
        self.box(METAL[metal], x0, y - width / 2, x1, y + width / 2)

    def vwire(self, metal, x, y0, y1, width=0.3):
        self.box(METAL[metal], x - width / 2, y0, x + width / 2, y1)

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def label(self, metal, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[metal][0], texttype=LABEL))


class Strip:
    """Vertical Metal4 lines, one a net, that every terminal of a block reaches by a horizontal wire and a via stack."""

    def __init__(self, drawing, nets, x0, pitch=STRIP_PITCH):
        self.drawing, self.x = drawing, {net: x0 + pitch * i for i, net in enumerate(nets) if net is not None}
        self.span = defaultdict(list)

    def reach(self, net, metal, x_from, y, width=0.3):
        x = self.x[net]
        self.drawing.hwire(metal, x - PAD, x_from, y, width)
        self.drawing.stack(x, y, min(metal, 4), max(metal, 4))
        self.span[net].append(y)

    def extend(self, net, y):
        self.span[net].append(y)

    def draw(self, narrow=()):
        for net, ys in self.span.items():
            self.drawing.vwire(4, self.x[net], min(ys) - PAD, max(ys) + PAD, 0.2 if net in narrow else 0.3)


# Devices

class Kit:
    def __init__(self, library, variants):
        self.library, self.cells = library, {cell.name: cell for cell in variants.cells}
        fixed = {cell.name: cell for cell in gdstk.read_gds(str(KIT_GDS)).cells}
        self.npn = fixed["npn13G2"]
        for cell in [self.npn, *self.npn.dependencies(True)]:
            library.add(cell)
        for cell in self.cells.values():
            library.add(cell)

    def of(self, device):
        found = variant_of(device)
        return self.npn if found is None else self.cells[found[0]]

    def pcell(self, device):
        return self.cells[variant_of(device, npn_pcell=True)[0]]


def draw_mos(drawing, cell, x, y, hv, count=1, spacing=1.0, drain_metal=2):
    """A row of multi-finger NMOS with a gate bar below, a source bar and substrate ties above and a drain bar across.

    Returns the y of the gate bar, the source bar and the drain bar, where the wires to them start, and the row's extent."""
    one_stripes = rectangles(cell, METAL[1])
    one_fingers = rectangles(cell, POLY)
    unit = cell.bounding_box()[1][0] - cell.bounding_box()[0][0] + spacing
    stripes, fingers, sources, drains = [], [], [], []
    for i in range(count):
        drawing.place(cell, x + unit * i, y)
        shifted = [(x0 + unit * i, y0, x1 + unit * i, y1) for x0, y0, x1, y1 in one_stripes]
        stripes += shifted
        sources += shifted[0::2]
        drains += shifted[1::2]
        fingers += [(x0 + unit * i, y0, x1 + unit * i, y1) for x0, y0, x1, y1 in one_fingers]
    height = one_stripes[0][3] - one_stripes[0][1]
    left, right = fingers[0][0], fingers[-1][2]

    # gate bar with contacts
    for x0, y0, x1, _ in fingers:
        drawing.box(POLY, x + x0, y - 0.6, x + x1, y + y0)
        middle = x + (x0 + x1) / 2
        drawing.box(CONT, middle - 0.08, y - 0.9, middle + 0.08, y - 0.74)
    drawing.box(POLY, x + left, y - 1.04, x + right, y - 0.6)
    drawing.box(METAL[1], x + left, y - 1.04, x + right, y - 0.6)
    if hv:
        drawing.box(THICK_OXIDE, x + stripes[0][0] - 0.34, y - 1.3, x + stripes[-1][2] + 0.34, y + height + 0.52)

    # sources up to the source bar, drains to a Metal2 bar
    top = y + height
    for x0, _, x1, _ in sources:
        drawing.box(METAL[1], x + x0, top, x + x1, top + 0.5)
    for x0, _, x1, _ in drains:
        drawing.stack(x + (x0 + x1) / 2, y + height / 2, 1, drain_metal)
    drawing.box(METAL[1], x + stripes[0][0], top + 0.3, x + stripes[-1][2], top + 0.8)
    drawing.box(METAL[drain_metal], x + drains[0][0] - 0.2, y + height / 2 - 0.2, x + drains[-1][2] + 0.2, y + height / 2 + 0.2)

    # substrate ties every few microns along the source bar
    gap = 0.9 if hv else 0.6
    span = stripes[-1][2] - stripes[0][0]
    ties = max(2, math.ceil(span / 8) + 1)
    for i in range(ties):
        tx = x + stripes[0][0] + (span - 1.0) * i / (ties - 1)
        drawing.place(KIT.cells["ptap"], tx, top + gap)
        drawing.box(METAL[1], tx + 0.08, top + 0.3, tx + 0.92, top + gap + 0.5)
    return {"gate": y - 0.82, "source": top + 0.55, "drain": y + height / 2,
            "gate_left": x + left + 0.3, "source_left": x + stripes[0][0] + 0.3, "drain_left": x + drains[0][0],
            "left": x + stripes[0][0], "right": x + stripes[-1][2], "bottom": y - (1.3 if hv else 1.04), "top": top + gap + 1.03}


def resistor_pins(cell):
    pins = rectangles(cell, METAL[1])
    pins.sort(key=lambda box: box[1])
    return pins[0], pins[-1]


# Preamplifier

def common_centroid(sides, rows):
    """Rows of side indices, point-symmetric about the array centre and interleaved."""
    count = sum(len(side) for side in sides)
    columns = count // rows
    half = [[(row * 2 + column) % len(sides) for column in range(columns)] for row in range(rows // 2)]
    grid = half + [list(reversed(row)) for row in reversed(half)]
    for index in range(len(sides)):
        if sum(row.count(index) for row in grid) != len(sides[index]):
            sys.exit("frontend: the preamplifier's sides do not fill a common-centroid array")
    return grid


def build_preamp(library, cell):
    devices, ports = cell["devices"], cell["ports"]
    named = dict(zip(["inp", "inn", "refp", "refn", "outp", "outn", "vcas", "vbn", "vcc", "vss"], ports))
    npns = [d for d in devices if d["model"] == "npn13g2"]
    cascodes = [d for d in npns if d["nodes"][0] in ports]
    quad = [d for d in npns if d not in cascodes]
    bases = list(dict.fromkeys(d["nodes"][1] for d in quad))
    sides = [[d for d in quad if d["nodes"][1] == base] for base in bases]
    tails = [d for d in devices if d["model"] == "sg13_lv_nmos"]
    loads = [d for d in devices if d["model"] == "rppd" and named["vcc"] in d["nodes"][:2]]
    degeneration = [d for d in devices if d["model"] == "rppd" and d not in loads]
    emitters = [side[0]["nodes"][2] for side in sides]

    # tails ordered input, reference, reference, input so that each pair is centred
    by_drain = {d["nodes"][0]: d for d in tails}
    order = [emitters[0], emitters[2], emitters[3], emitters[1]]
    tails = [by_drain[net] for net in order if net in by_drain] + [d for d in tails if d["nodes"][0] not in order]

    drawing = Drawing(library, "preamp")
    load_nets = [next(n for n in d["nodes"][:2] if n != named["vcc"]) for d in loads]
    # strip order: the two input lines and the two collector nodes apart, with quiet nets between
    collectors = [side[0]["nodes"][0] for side in sides]
    nets = [named["vss"], named["vbn"]] + [n for d in degeneration for n in d["nodes"][:2]]
    nets += [None, bases[0], None, collectors[0], bases[2], bases[3], collectors[1], None, bases[1], None]
    nets += [d["nodes"][1] for d in cascodes] + load_nets
    nets = [net for i, net in enumerate(nets) if net is None or net not in nets[:i]]
    # channel order: each input line beside its collector node and a reference line, emitters in the middle
    # Bases run on Metal5, three slots apart, over the Metal3 tracks of the quiet nets.
    ranking = [bases[0], collectors[0], emitters[0], bases[2], emitters[2], named["vss"], emitters[3], bases[3], emitters[1], collectors[1], bases[1]]
    high = set(bases)
    strip = Strip(drawing, nets, 1.0, pitch=WIDE_STRIP_PITCH)
    x0 = 1.0 + WIDE_STRIP_PITCH * len(nets) + 1.0
    rows = 8
    grid = common_centroid(sides, rows)
    columns = len(grid[0]) + 2
    width = x0 + COLUMN_PITCH * columns
    pitch = math.ceil(width + 1.0)

    # ground rail
    drawing.box(METAL[3], 0, 0, pitch, 3.0)
    strip.reach(named["vss"], 3, strip.x[named["vss"]], 1.5)
    y = 4.0

    # tails
    for device in tails:
        body = KIT.of(device)
        tail_width = body.bounding_box()[1][0] - body.bounding_box()[0][0]
        tx = x0 + (COLUMN_PITCH * columns - tail_width) / 2
        got = draw_mos(drawing, body, tx, y + 1.34, hv=False)
        drain, gate, source = device["nodes"][:3]
        strip.reach(gate, 1, got["gate_left"], got["gate"])
        strip.reach(source, 1, got["source_left"], got["source"])
        strip.reach(drain, 2, got["drain_left"], got["drain"])
        y = got["top"] + 0.3

    # degeneration resistors side by side, the left one wired on Metal1, the right one on Metal2
    def resistor_pair(pair, y):
        top = y
        for index, device in enumerate(pair):
            body = KIT.of(device)
            (bx0, by0, bx1, by1), (tx0, ty0, tx1, ty1) = resistor_pins(body)
            rx = x0 + 1.0 + index * (body.bounding_box()[1][0] + 1.5)
            ry = y + 0.61 + 0.3
            drawing.place(body, rx, ry)
            ends = sorted(device["nodes"][:2], key=lambda node: node == named["vcc"])
            for node, (px0, py0, px1, py1) in zip(ends, [(bx0, by0, bx1, by1), (tx0, ty0, tx1, ty1)]):
                if node == named["vcc"]:
                    continue
                py = ry + (py0 + py1) / 2
                if index:
                    drawing.stack(rx + px0 + 0.3, py, 1, 2)
                strip.reach(node, 1 + index, rx + px0 + 0.3, py)
            top = max(top, ry + body.bounding_box()[1][1])
        return top

    y = resistor_pair(degeneration, y) + 0.3

    # HBT rows and the channels between them
    y_array = y + 7.6 + 0.3
    channels = defaultdict(dict)
    stubs = []

    def npn(x, yc, device, row, mirrored=False):
        """Place one npn13G2 and its Metal2 stubs. A mirrored one has its collector below and sends its
        base and emitter up, into the channel that it shares with the row above; its stubs take other
        columns of the device so that the two rows never share one."""
        drawing.cell.add(gdstk.Reference(KIT.npn, (snap(x), snap(yc)), x_reflection=mirrored))
        up = -1 if mirrored else 1
        below, above = (row + 1, row) if mirrored else (row, row + 1)

        def tap(x0, x1, y_pin):
            # widen a pin on Metal1 and drop a via for its stub
            drawing.box(METAL[1], x + x0, yc + up * y_pin, x + x1, yc + up * (y_pin + 0.44 * (1 if y_pin > 0 else -1)))
            middle = (x0 + x1) / 2 if x1 - x0 < 0.5 else x1 - 0.15
            drawing.box(CUT[1], x + middle - 0.095, yc + up * (1.265 if y_pin > 0 else -1.265) - 0.095,
                        x + middle + 0.095, yc + up * (1.265 if y_pin > 0 else -1.265) + 0.095)
            return x + middle, yc + up * (1.12 if y_pin > 0 else -1.12)

        base_columns = (0.45, 1.35) if mirrored else (0.45, 0.75)
        if device is None:
            # dummy: collector, base and emitter shorted on Metal1 and tied to ground, so no node floats
            drawing.box(METAL[1], x + 0.6, yc - 1.26, x + 0.9, yc + 1.26)
            drawing.box(METAL[1], x + 0.3, yc - 0.2, x + 0.9, yc + 0.2)
            sx, sy = tap(*base_columns, -1.02)
            stubs.append((sx, sy, below, named["vss"]))
            return
        collector, base, emitter = device["nodes"][:3]
        sx, sy = tap(*((0.45, 0.75) if mirrored else (-0.15, 0.15)), 1.01)
        stubs.append((sx, sy, above, collector))
        sx, sy = tap(*base_columns, -1.02)
        stubs.append((sx, sy, below, base))
        stubs.append((x if mirrored else x - 0.75, yc, below, emitter))

    # even rows mirrored, so that each pair of rows shares one channel for bases and emitters
    for row, pattern in enumerate(grid):
        yc = y_array + ROW_PITCH * row
        for column in range(columns):
            x = x0 + COLUMN_PITCH * (column + 0.5)
            inner = 0 < column < columns - 1
            npn(x, yc, sides[pattern[column - 1]].pop() if inner else None, row, mirrored=row % 2 == 0)
    cascode_row = rows
    yc = y_array + ROW_PITCH * cascode_row
    middle = columns // 2
    cascode_columns = list(range(middle - len(cascodes) // 2, middle + (len(cascodes) + 1) // 2))
    for column in [cascode_columns[0] - 1, *cascode_columns, cascode_columns[-1] + 1]:
        device = cascodes[column - cascode_columns[0]] if column in cascode_columns else None
        npn(x0 + COLUMN_PITCH * (column + 0.5), yc, device, cascode_row)

    # one Metal3 track a net in each channel, Metal2 stubs down or up to it
    for x, y_from, channel, net in stubs:
        channels[channel].setdefault(net, len(channels[channel]))
    track_y = {}
    for channel, tracks in channels.items():
        # ranked nets keep their slot in every channel, so the base lines stay three slots apart
        ordered = sorted(tracks, key=lambda net: (ranking.index(net) if net in ranking else len(ranking), tracks[net]))
        free = iter(i for i in range(len(ranking) + len(tracks)) if i >= len(ranking) or ranking[i] not in tracks)
        slots = {net: ranking.index(net) if net in ranking else next(free) for net in ordered}
        if max(slots.values()) > len(ranking) - 1:
            sys.exit(f"frontend: channel {channel} needs more than {len(ranking)} tracks")
        for net, index in slots.items():
            track_y[channel, net] = y_array + ROW_PITCH * (channel - 1) + 1.6 + TRACK_PITCH * index
    reach = defaultdict(list)
    for x, y_from, channel, net in stubs:
        ty = track_y[channel, net]
        bottom, top = min(y_from, ty - 0.15), max(y_from, ty + 0.15)
        drawing.vwire(2, x, min(bottom, top - 0.55), top)
        if net in high:
            drawing.stack(x, ty, 2, 5)
        else:
            drawing.box(CUT[2], x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        reach[channel, net].append(x)
    for (channel, net), xs in reach.items():
        strip.reach(net, 5 if net in high else 3, max(xs) + 0.15, track_y[channel, net], 0.2 if net in high else 0.3)
    top_track = max(track_y.values()) + 0.15

    # loads side by side under the supply rail
    y = max(top_track + 0.3, yc + 3.78 + 0.3)
    top = resistor_pair(loads, y)
    rail = top - 0.61
    drawing.box(METAL[3], 0, rail - 0.5, pitch, rail + 2.5)
    for index, device in enumerate(loads):
        body = KIT.of(device)
        _, (tx0, ty0, tx1, ty1) = resistor_pins(body)
        rx = x0 + 1.0 + index * (body.bounding_box()[1][0] + 1.5)
        ry = y + 0.61 + 0.3
        for i in range(int((tx1 - tx0 - 0.6) // 2) + 1):
            drawing.stack(rx + tx0 + 0.3 + 2 * i, ry + (ty0 + ty1) / 2, 1, 3)
    height = rail + 2.5
    for net in (named["outp"], named["outn"]):
        strip.extend(net, height - PAD)
    for net in (named["inp"], named["inn"], named["refp"], named["refn"], named["vcas"], named["vbn"]):
        strip.extend(net, PAD)
    # the input lines narrow, for less capacitance
    strip.draw(narrow={named["inp"], named["inn"]})

    # port labels for checks of the cell alone
    for port in ports:
        if port in strip.span:
            drawing.label(4, port, strip.x[port], min(strip.span[port]) if port not in load_nets else max(strip.span[port]))
    drawing.label(3, named["vss"], pitch / 2, 1.5)
    drawing.label(3, named["vcc"], pitch / 2, rail + 1.0)
    return {"cell": drawing.cell, "pitch": pitch, "height": height, "x": strip.x, "outputs": [named["outp"], named["outn"]],
            "inputs": [named["inp"], named["inn"]], "bias": [named["vcas"], named["vbn"]], "rails": {"vss": (0, 3.0), "vcc": (rail - 0.5, height)}}


# Ladder

SEGMENT_PITCH = 16.0
LADDER_ROWS = 6.5


def build_ladder(library, cell):
    """Sixteen segments folded in two rows, so that taps k and 16 - k lie one above the other."""
    devices = [d for d in cell["devices"] if d["model"] == "rsil"]
    for first, second in zip(devices, devices[1:]):
        if first["nodes"][1] != second["nodes"][0]:
            sys.exit(f"frontend: the ladder is no chain at {second['name']}")
    half = len(devices) // 2
    drawing = Drawing(library, "ladder")
    taps = {}

    # lower row left to right, upper row back from right to left
    for index, device in enumerate(devices):
        body = KIT.of(device)
        if index < half:
            column, y = index, 0.0
            drawing.place(body, column * SEGMENT_PITCH + 0.5, y + 4.0, rotation=-math.pi / 2)
        else:
            column, y = len(devices) - 1 - index, LADDER_ROWS
            drawing.place(body, column * SEGMENT_PITCH + 14.0, y, rotation=math.pi / 2)

    # joints between neighbours in each row, with a via stack for the tap line
    for column in range(1, half):
        x = column * SEGMENT_PITCH
        for row, y, offset in ((0, 0.0, -1.15), (1, LADDER_ROWS, -0.35)):
            drawing.box(METAL[1], x - 1.93, y + 0.02, x + 0.43, y + 3.98)
            drawing.stack(x + offset, y + 2.0, 1, 4)
            net = devices[column - 1]["nodes"][1] if row == 0 else devices[len(devices) - 1 - column]["nodes"][1]
            taps[net] = (x + offset, y + 2.0)

    # fold at the right end
    x = (half - 1) * SEGMENT_PITCH + 14.07
    drawing.box(METAL[1], x, 0.02, x + 0.5, LADDER_ROWS + 3.98)
    drawing.stack(x + 0.25, (4.0 + LADDER_ROWS) / 2, 1, 4)
    taps[devices[half - 1]["nodes"][1]] = (x + 0.25, (4.0 + LADDER_ROWS) / 2)

    # ends at the left
    ends = {}
    for net, y in ((devices[0]["nodes"][0], 0.0), (devices[-1]["nodes"][1], LADDER_ROWS)):
        drawing.box(METAL[1], -0.8, y + 0.02, 0.43, y + 3.98)
        drawing.stack(-0.4, y + 2.0, 1, 4)
        ends[net] = (-0.4, y + 2.0)
    return {"cell": drawing.cell, "taps": taps, "ends": ends, "width": half * SEGMENT_PITCH, "height": LADDER_ROWS + 4.0}


# Input buffer

def build_inbuf(library, cell, height):
    devices, ports = cell["devices"], cell["ports"]
    named = dict(zip(["vinp", "vinn", "bufp", "bufn", "vbnh", "vcc", "vss"], ports))
    drawing = Drawing(library, "inbuf")
    pulldowns = [d for d in devices if d["model"] == "sg13_hv_nmos"]
    followers = [d for d in devices if d["model"] == "npn13g2"]
    resistors = [d for d in devices if d["model"] == "rppd"]
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    internal = sorted({n for d in devices for n in d["nodes"][:3]} - set(ports))
    nets = [named["vss"], named["vbnh"], named["vcc"], *internal, named["vinp"], named["vinn"], named["bufp"], named["bufn"]]
    strip = Strip(drawing, nets, 1.0, pitch=WIDE_STRIP_PITCH)
    x0 = 1.0 + WIDE_STRIP_PITCH * len(nets) + 1.0
    y = 4.5

    # pull-downs, one row per side in turn, so both sides see the same gradient
    per_row = 20
    by_device = []
    for device in pulldowns:
        left, own = units(device), []
        while left > 0:
            own.append((device, min(per_row, left)))
            left -= per_row
        by_device.append(own)
    rows = [row for turn in itertools.zip_longest(*by_device) for row in turn if row]
    for device, count in rows:
        # drains on Metal3, further from the sources and the substrate, because they load the input lines
        got = draw_mos(drawing, KIT.of(device), x0 + 0.5, y + 1.6, hv=True, count=count, drain_metal=3)
        drain, gate, source = device["nodes"][:3]
        strip.reach(gate, 1, got["gate_left"], got["gate"])
        strip.reach(source, 1, got["source_left"], got["source"])
        strip.reach(drain, 3, got["drain_left"], got["drain"])
        y = got["top"] + 0.3

    # followers, one row per side
    by_nets = defaultdict(list)
    for device in followers:
        by_nets[tuple(device["nodes"][:3])] += [device] * units(device)
    for (collector, base, emitter), group in by_nets.items():
        body = KIT.pcell(group[0])
        box = body.bounding_box()
        width = box[1][0] - box[0][0] + 0.6
        yc = y + 3.33 + 0.3
        for i in range(len(group)):
            drawing.place(body, x0 + 3.5 + i * width, yc)
        pins = sorted(rectangles(body, METAL[1]), key=lambda b: b[1])
        base_pin, collector_pin = pins[0], pins[-1]
        emitter_pin = rectangles(body, METAL[2])[0]
        last = x0 + 3.5 + (len(group) - 1) * width
        drawing.box(METAL[1], x0 + 3.5 + base_pin[0], yc + base_pin[1], last + base_pin[2], yc + base_pin[3])
        drawing.box(METAL[1], x0 + 3.5 + collector_pin[0], yc + collector_pin[1], last + collector_pin[2], yc + collector_pin[3])
        drawing.box(METAL[2], x0 + 3.5 + emitter_pin[0], yc + emitter_pin[1], last + emitter_pin[2], yc + emitter_pin[3])
        strip.reach(base, 1, x0 + 3.5 + base_pin[0] + 0.3, yc + (base_pin[1] + base_pin[3]) / 2)
        strip.reach(collector, 1, x0 + 3.5 + collector_pin[0] + 0.3, yc + (collector_pin[1] + collector_pin[3]) / 2)
        strip.reach(emitter, 2, x0 + 3.5 + emitter_pin[0] + 0.3, yc + (emitter_pin[1] + emitter_pin[3]) / 2)
        y = yc + 3.78 + 0.3

    # resistors in pairs, the left one wired on Metal1, the right one on Metal2
    def pair(group, y, right_of=0.0):
        top = y
        for index, device in enumerate(group):
            body = KIT.of(device)
            (bx0, by0, bx1, by1), (tx0, ty0, tx1, ty1) = resistor_pins(body)
            rx = x0 + 1.0 + right_of + index * (body.bounding_box()[1][0] + 2.0)
            ry = y + 0.61 + 0.3
            drawing.place(body, rx, ry)
            for node, (px0, py0, px1, py1) in zip(device["nodes"][:2], [(bx0, by0, bx1, by1), (tx0, ty0, tx1, ty1)]):
                py = ry + (py0 + py1) / 2
                if index:
                    drawing.stack(rx + px0 + 0.3, py, 1, 2)
                strip.reach(node, 1 + index, rx + px0 + 0.3, py)
            top = max(top, ry + body.bounding_box()[1][1])
        return top

    # termination first, then the bias divider beside the decoupling capacitor
    terminations = [d for d in resistors if named["vinp"] in d["nodes"][:2] or named["vinn"] in d["nodes"][:2]]
    dividers = [d for d in resistors if d not in terminations]
    y = pair(terminations, y) + 0.5
    # the shared tap sits on the lower pin of both divider resistors
    tap = internal[0] if internal else None
    for device in dividers:
        device["nodes"][:2] = sorted(device["nodes"][:2], key=lambda n: n != tap)
    top = pair(dividers, y)
    right = x0 + 1.0 + sum(KIT.of(d).bounding_box()[1][0] + 2.0 for d in dividers) + 2.0
    for device in caps:
        body = KIT.of(device)
        drawing.place(body, right + 0.6, y + 0.6)
        plate_top, plate_bottom = device["nodes"][:2]
        side = body.bounding_box()[1][0]
        # top plate: a TopMetal1 strap to a via down to the strip
        ty = y + 0.6 + side - 4.0
        xs = strip.x[plate_top] + 1.0
        drawing.box((126, 0), xs - 1.0, ty - 1.0, right + 0.6 + 2.0, ty + 1.0)
        drawing.box((67, 0), xs - 0.6, ty - 0.6, xs + 0.6, ty + 0.6)
        drawing.box((125, 0), xs - 0.21, ty - 0.21, xs + 0.21, ty + 0.21)
        drawing.hwire(5, strip.x[plate_top] - PAD, xs + 0.6, ty, width=0.6)
        drawing.box(CUT[4], strip.x[plate_top] - 0.095, ty - 0.095, strip.x[plate_top] + 0.095, ty + 0.095)
        strip.extend(plate_top, ty)
        # bottom plate: Metal5 to the strip
        by = y + 0.6 + 2.0
        drawing.hwire(5, strip.x[plate_bottom] - PAD, right + 1.0, by, width=0.6)
        drawing.box(CUT[4], strip.x[plate_bottom] - 0.095, by - 0.095, strip.x[plate_bottom] + 0.095, by + 0.095)
        strip.extend(plate_bottom, by)
        top = max(top, y + 0.6 + side)
    width = drawing.cell.bounding_box()[1][0]
    strip.draw()
    for net, ys in strip.span.items():
        drawing.label(4, net, strip.x[net], max(ys))
    if top > height:
        sys.exit(f"frontend: the input buffer is {top:.1f} um tall, more than the row's {height:.1f} um")
    return {"cell": drawing.cell, "strip": strip, "width": width, "named": named}


# Top level

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/frontend.gds")
    args = parser.parse_args()
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    cells = read_subcircuits([ROOT / "circuits" / f"{name}.sp" for name in ("inbuf", "ladder", "preamp", "frontend")])
    top_cell = cells["frontend"]

    # kit variants for every device of the three leaf cells
    # The followers are always PCells, whose pins line up in a row whatever their emitter count.
    wanted = [variant_of(d, npn_pcell=name == "inbuf") for name in ("inbuf", "ladder", "preamp") for d in cells[name]["devices"]]
    wanted = [one for one in wanted if one] + [("ptap", "ptap1", {"w": "1u", "l": "1u"})]
    print(f"frontend: {len({one[0] for one in wanted})} PCell variants", flush=True)
    library = gdstk.Library("frontend", unit=1e-6, precision=1e-9)
    global KIT
    KIT = Kit(library, make_variants(wanted, out.with_name("pcells.gds")))

    # leaf cells
    print("frontend: preamplifier, ladder and input buffer", flush=True)
    preamp = build_preamp(library, cells["preamp"])
    ladder = build_ladder(library, cells["ladder"])
    inbuf = build_inbuf(library, cells["inbuf"], preamp["rails"]["vcc"][0] - 0.5)
    amplifiers = [d for d in top_cell["devices"] if d["model"] == "preamp"]
    buffer = next(d for d in top_cell["devices"] if d["model"] == "inbuf")
    chain = next(d for d in top_cell["devices"] if d["model"] == "ladder")
    top = Drawing(library, "frontend")
    m4 = []

    # input buffer at the left end, preamplifiers at one pitch in comparator order
    x_row = math.ceil(inbuf["width"] + 4.0)
    pitch = preamp["pitch"]
    top.place(inbuf["cell"], 0, 0)
    for k, device in enumerate(amplifiers):
        top.place(preamp["cell"], x_row + k * pitch, 0)
    right = x_row + len(amplifiers) * pitch

    # supply rails through the whole row
    vss_net, vcc_net = top_cell["ports"][-1], top_cell["ports"][-2]
    low, high = preamp["rails"]["vss"], preamp["rails"]["vcc"]
    top.box(METAL[3], 0, low[0], right, low[1])
    top.box(METAL[3], 0, high[0], right, high[1])
    top.label(3, vss_net, 2.0, (low[0] + low[1]) / 2)
    top.label(3, vcc_net, 2.0, (high[0] + high[1]) / 2)
    strip = inbuf["strip"]
    names = dict(zip(cells["inbuf"]["ports"], buffer["nodes"]))
    for port, (y0, y1) in ((inbuf["named"]["vss"], low), (inbuf["named"]["vcc"], high)):
        x = strip.x[port]
        top.vwire(4, x, (y0 + y1) / 2 - PAD, min(strip.span[port]))
        top.stack(x, (y0 + y1) / 2, 3, 4)

    # bus of Metal5 tracks under the row
    bus = []
    for device in amplifiers:
        mapping = dict(zip(cells["preamp"]["ports"], device["nodes"]))
        for port in cells["preamp"]["ports"]:
            net = mapping[port]
            if port in preamp["x"] and net not in (vss_net, vcc_net) and port not in preamp["outputs"]:
                bus.append(net)
    # each input line between quiet bias lines, then the taps
    first = dict(zip(cells["preamp"]["ports"], amplifiers[0]["nodes"]))
    quiet = [first[port] for port in (preamp["inputs"][0], preamp["bias"][0], preamp["inputs"][1], preamp["bias"][1])]
    bus = list(dict.fromkeys(quiet + bus))
    # the input lines get twice the pitch to their neighbours
    track, y = {}, -2.0
    for i, net in enumerate(bus):
        track[net] = y
        y -= BUS_PITCH * (2 if i < len(quiet) else 1)
    reach = defaultdict(list)

    def drop(x, y_from, net):
        top.vwire(4, x, track[net] - PAD, y_from)
        top.stack(x, track[net], 4, 5)
        reach[net].append(x)
        m4.append((x, track[net] - PAD, y_from))

    for k, device in enumerate(amplifiers):
        mapping = dict(zip(cells["preamp"]["ports"], device["nodes"]))
        x = x_row + k * pitch
        for port, px in preamp["x"].items():
            net = mapping.get(port)
            if net in track:
                drop(x + px, PAD, net)
        for port in preamp["outputs"]:
            top.label(4, mapping[port], x + preamp["x"][port], preamp["height"] - 0.3)
    for port in (inbuf["named"]["bufp"], inbuf["named"]["bufn"]):
        drop(strip.x[port], min(strip.span[port]), names[port])

    # ladder under the bus, centred on the row, its taps up to their tracks
    ladder_y = min(track.values()) - 3.0 - ladder["height"]
    ladder_x = x_row + len(amplifiers) * pitch / 2 - ladder["width"] / 2
    ladder_nets = dict(zip(cells["ladder"]["ports"], chain["nodes"]))

    def clashes(shift):
        for net, (tx, ty) in ladder["taps"].items():
            x = ladder_x + shift + tx
            if any(abs(x - other) < 0.8 and y0 < track[ladder_nets[net]] + 1 for other, y0, y1 in m4):
                return True
        return False

    shift = next(s for s in (0.4 * i for i in range(200)) if not clashes(s))
    ladder_x += shift
    top.place(ladder["cell"], ladder_x, ladder_y)
    for net, (tx, ty) in ladder["taps"].items():
        drop(ladder_x + tx, ladder_y + ty, ladder_nets[net])
    for net, (tx, ty) in ladder["ends"].items():
        top.label(1, ladder_nets[net], ladder_x + tx, ladder_y + ty)
    for net, xs in reach.items():
        top.hwire(5, min(xs) - PAD, max(xs) + PAD, track[net], width=0.4)
    for net in top_cell["ports"]:
        if net in track:
            top.label(5, net, min(reach[net]), track[net])

    # input pins down to the bottom edge
    bottom = ladder_y - 2.0
    for port in (inbuf["named"]["vinp"], inbuf["named"]["vinn"], inbuf["named"]["vbnh"]):
        x = strip.x[port]
        top.vwire(4, x, bottom, min(strip.span[port]))
        top.label(4, names[port], x, bottom + 0.3)

    library.write_gds(str(out))
    box = top.cell.bounding_box()
    print(f"frontend: {box[1][0] - box[0][0]:.1f} um x {box[1][1] - box[0][1]:.1f} um, wrote {out}", flush=True)


if __name__ == "__main__":
    main()
