# Filter op-amp layout
#
# Device sizes come from cells/opamp.spice and cells/unit_res.spice, so a
# resize there is a rerun of `make layout`. Devices are the kit's PCells,
# drawn one at a time by layout/pcell.py under KLayout's Python.
import math
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "gds")
PCELLS = os.path.join(BUILD, "pcells")

# Layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# Rule values in um, from the kit's layout rules
GRID = 0.005
CONTACT = 0.16
CONTACT_PITCH = 0.36
VIA_SIZE = 0.19
TOPVIA_SIZE = 0.42
STRIP_GAP = 0.38          # diffusion strip between two gates
GATE_REACH = 0.18         # gate poly past the diffusion
POLY_SPACE = 0.18
METAL1_SPACE = 0.18
WIRE = 0.22               # Metal2 stub width
STUB = 0.70               # Metal2 stub length, for the 0.144 um2 minimum area
RAIL = 0.30               # Metal3 rail width
RAIL_PITCH = 0.65
UPPER_RAIL = 0.40         # Metal5 rail width
UPPER_PITCH = 0.90
SPINE = 0.40              # Metal4 spine width, covers the via pads
SPINE_PITCH = 0.70
RING = 0.50               # tap ring width
RING_GAP = 1.00           # device diffusion to tap ring
WELL_OVER_RING = 0.40
WELL_SPACE = 1.80         # NWell to NWell of another net
MODULE_GAP = 2 * WELL_OVER_RING + WELL_SPACE
WELL_TO_PTAP = 1.00       # ntap ring to ptap ring, over 0.24 of NWell to ptap
RESISTOR_GAP = 1.00       # implant to implant between resistors
RESISTOR_RING_GAP = 1.00
TOPMETAL_WIDTH = 1.64


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Schematic

def read_subcircuit(path, name):
    """Return the instance lines of one subcircuit as dictionaries."""
    devices = {}
    inside = False
    for line in open(path):
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = {"nodes": nodes[:-1], "model": nodes[-1], **params}
    return devices


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


SCHEMATIC_PORTS = next(line.split()[2:] for line in open(os.path.join(ROOT, "cells", "opamp.spice"))
                       if line.startswith(".subckt opamp"))
SCHEMATIC = read_subcircuit(os.path.join(ROOT, "cells", "opamp.spice"), "opamp")
UNIT = read_subcircuit(os.path.join(ROOT, "cells", "unit_res.spice"), "unit_res")["xr"]


def finger(name, paired=True):
    """Finger width, length and count of one transistor of the schematic."""
    device = SCHEMATIC[name]
    count = int(device.get("ng", "1"))
    if paired and count % 2:
        raise SystemExit(f"opamp.py: {name} needs an even finger count, to share drains in pairs")
    return microns(device["w"]) / count, microns(device["l"]), count


def single(gate, drain, source, count, mirrored=False):
    """Gate and strip nets of a device drawn alone, after two dummies."""
    gates = [source] * 2 + [gate] * count
    strips = [source] * 3 + [drain if index % 2 == 0 else source for index in range(count)]
    return (gates[::-1], strips[::-1]) if mirrored else (gates, strips)


# Kit devices

def pcell(device, **params):
    """Draw one kit device once, and return its gdstk cell."""
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = re.sub(r"[^A-Za-z0-9_]", "p", f"{device}_{text}")
    path = os.path.join(PCELLS, name + ".gds")
    if not os.path.exists(path):
        os.makedirs(PCELLS, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        arguments = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([python, os.path.join(ROOT, "layout", "pcell.py"), path, device, name]
                       + arguments, check=True)
    if name not in LIBRARY_CELLS:
        cell = gdstk.read_gds(path).cells[0]
        LIBRARY.add(cell)
        LIBRARY_CELLS[name] = cell
    return LIBRARY_CELLS[name]


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(set(found))


# Drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        """A cut centred on the grid, so that it stays square."""
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def metal(self, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1)

    def cut(self, level, x, y):
        """One via between metal level and the next, with landing pads."""
        size = TOPVIA_SIZE if level == 5 else VIA_SIZE
        half = size / 2
        x, y = snap(x), snap(y)
        self.square(VIA[level], x, y, size)
        pad = half + 0.1
        self.metal(level, x - pad, y - pad, x + pad, y + pad)

        # TopMetal1 is 1.64 um at the least
        if level == 5:
            pad = TOPMETAL_WIDTH / 2
        self.metal(level + 1, x - pad, y - pad, x + pad, y + pad)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.cut(level, x, y)

    def contacts(self, x0, y0, x1, y1):
        """Fill a box with a row or grid of contacts."""
        columns = max(1, int((x1 - x0 - CONTACT) / CONTACT_PITCH) + 1)
        rows = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * CONTACT_PITCH) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * CONTACT_PITCH) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * CONTACT_PITCH)
                y = snap(bottom + row * CONTACT_PITCH)
                self.square(CONT, x, y, CONTACT)

    def place(self, child, x, y, rotation=0):
        self.cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation))

    def ring(self, x0, y0, x1, y1, kind):
        """Tap ring, ptap on the substrate or ntap in the well, inner box given."""
        sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                 (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
        for side in sides:
            self.box(ACTIV, *side)
            self.metal(1, *side)
        for side in sides[:2]:
            self.contacts(side[0] + 0.1, side[1], side[2] - 0.1, side[3])
        for side in sides[2:]:
            self.contacts(side[0], side[1] + 0.1, side[2], side[3] - 0.1)
        if kind == "ptap":
            for a, b, c, d in sides:
                self.box(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        else:
            over = WELL_OVER_RING
            self.box(NWELL, x0 - RING - over, y0 - RING - over, x1 + RING + over, y1 + RING + over)


LIBRARY = gdstk.Library("opamp", unit=1e-6, precision=1e-9)
LIBRARY_CELLS = {}
TOP = gdstk.Cell("opamp")
LIBRARY.add(TOP)
DRAW = Drawing(TOP)

# Rails and spines, filled as modules are placed
LOWER_RAILS = []   # (net, y, x_start) on Metal3, to the spine from either side
UPPER_RAILS = []   # (net, y, x_start) on Metal5, the capacitors' rails to the spine
EDGES = []         # right edges of the transistor rows


# Transistor rows

def segment(kind, width, length, gates, strips):
    """One PCell of len(gates) fingers with the net of each gate and strip."""
    assert len(strips) == len(gates) + 1
    cell = pcell(kind, w=f"{snap(width * len(gates)):g}u", l=f"{length:g}u", ng=str(len(gates)))
    return {"cell": cell, "width": width, "length": length, "gates": gates, "strips": strips,
            "kind": kind}


def units(order, gate_of, drain_of, source):
    """Gate and strip nets for pairs of fingers that share a drain."""
    gates, strips = [], [source]
    for device in order:
        gates += [gate_of[device]] * 2
        strips += [drain_of[device], source]
    return gates, strips


def with_dummies(gates, strips, source, count=2):
    return [source] * count + gates + [source] * count, [source] * count + strips + [source] * count


def transistor_row(x, y, segments, source, gap=1.2):
    """Place segments side by side, strap gates and strips, and return the row's box."""
    placed = []
    cursor = x
    for item in segments:
        activ = boxes(item["cell"], ACTIV)
        left = min(box[0] for box in activ)
        DRAW.place(item["cell"], cursor - left, y)
        placed.append((cursor - left, item))
        cursor += max(box[2] for box in activ) - left + gap
    top_width = max(item["width"] for item in segments)
    bar_bottom = -0.9
    nets = []

    for origin, item in placed:
        width = item["width"]
        metal_strips = [box for box in boxes(item["cell"], METAL[1]) if box[3] - box[1] > width - 0.01]
        centres = sorted({snap((box[0] + box[2]) / 2) for box in metal_strips})
        poly = [box for box in boxes(item["cell"], GATPOLY)]
        fingers = sorted({(box[0], box[2]) for box in poly})
        assert len(centres) == len(item["strips"]), (len(centres), item["strips"])
        assert len(fingers) == len(item["gates"])
        centres = [origin + value for value in centres]
        fingers = [(origin + a, origin + b) for a, b in fingers]

        # Strips
        for centre, net in zip(centres, item["strips"]):
            if net == source:
                DRAW.metal(1, centre - 0.08, y + bar_bottom, centre + 0.08, y + 0.01)
            else:
                via_y = y + width - 0.25
                DRAW.metal(1, centre - 0.105, via_y - 0.15, centre + 0.105, via_y + 0.15)
                DRAW.square(VIA[1], centre, via_y, VIA_SIZE)
                nets.append((net, centre, via_y - 0.15))

        # Gate runs
        runs = []
        for index, net in enumerate(item["gates"]):
            if runs and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        taken = set()
        pads = []
        for net, first, last in runs:
            choices = [first, last + 1]
            for strip in choices:
                if item["strips"][strip] == source and strip not in taken:
                    taken.add(strip)
                    pads.append(strip)
                    break
            else:
                raise SystemExit(f"opamp.py: no strip for the gate run {net} at finger {first}")
        bar_y0, bar_y1 = y + width + 0.30, y + width + 0.60
        for (net, first, last), pad in zip(runs, pads):
            poly_left = fingers[first][0] - (0.09 if item["length"] < 0.3 else 0)
            poly_right = fingers[last][1] + (0.09 if item["length"] < 0.3 else 0)
            for a, b in fingers[first:last + 1]:
                DRAW.box(GATPOLY, a, y + width, b, bar_y1)
            DRAW.box(GATPOLY, poly_left, bar_y0, poly_right, bar_y1)
            pad_x = centres[pad]
            left = min(pad_x - 0.105, poly_left)
            right = max(pad_x + 0.105, poly_right)
            for other in pads:
                if other == pad:
                    continue
                other_x = centres[other]
                if other_x < pad_x:
                    left = max(left, other_x + 0.105 + METAL1_SPACE)
                else:
                    right = min(right, other_x - 0.105 - METAL1_SPACE)
            DRAW.metal(1, left, bar_y0, right, bar_y1)
            inner_left = max(left, poly_left + 0.07)
            inner_right = min(right, poly_right - 0.07)
            if inner_right - inner_left < CONTACT:
                raise SystemExit(f"opamp.py: no room for a gate contact on {net}")
            DRAW.contacts(inner_left, bar_y0, inner_right, bar_y1)
            via_y = (bar_y0 + bar_y1) / 2
            DRAW.square(VIA[1], pad_x, via_y, VIA_SIZE)
            nets.append((net, pad_x, via_y - 0.15))

    left_edge = placed[0][0]
    right_edge = cursor - gap
    return nets, (left_edge, y, right_edge, y + top_width), bar_bottom


# Nets of each side, kept apart so that the two first-stage outputs do not couple
P_SIDE = ["x1", "outp", "inp", "z1", "m1"]
N_SIDE = ["x2", "outn", "inn", "z2", "m2"]


def rail_order(nets, middle):
    """The p side's nets, then the others and the middle net, then the n side's."""
    first = [net for net in P_SIDE if net in nets]
    last = [net for net in N_SIDE[::-1] if net in nets]
    return first + sorted(set(nets) - set(first) - set(last)) + [middle] + last


def module(x, floor, rows, source, kind):
    """Rows of transistors with stubs and Metal3 rails in one tap ring; returns its outer top and right and
    the top rail of its first row."""
    y = floor + RING + 0.6 + 0.9
    placed = []
    for segments in rows:
        nets, (x0, y0, x1, y1), bar_bottom = transistor_row(x, y, segments, source)
        order = rail_order({net for net, _, _ in nets} - {source}, source)

        # Rails over the row's own diffusion, Metal3 clears every lower layer
        rail_y = {net: y0 + 0.3 + index * RAIL_PITCH for index, net in enumerate(order)}

        # Stubs up or down to the rails
        for net, stub_x, stub_y in nets:
            rail = rail_y[net]
            low, high = min(stub_y, rail - 0.15), max(stub_y + 0.3, rail + 0.15)

            # Keep a stub beside its rail over the Metal2 minimum area
            if high - low < STUB:
                low, high = (low, low + STUB) if rail < stub_y + 0.15 else (high - STUB, high)
            DRAW.metal(2, stub_x - WIRE / 2, low, stub_x + WIRE / 2, high)
            DRAW.square(VIA[2], stub_x, rail, VIA_SIZE)
        placed.append((nets, x0, x1, (y0 + bar_bottom, y0 - 0.3), rail_y))
        row_top = max(y1 + 0.6, max(rail_y.values()) + RAIL / 2)
        y = row_top + 0.4 - bar_bottom

    # Ring and source bars
    left = min(item[1] for item in placed) - RING_GAP
    right = max(item[2] for item in placed) + RING_GAP
    top = row_top + 0.6
    DRAW.ring(left, floor + RING, right, top, "ntap" if kind == "pmos" else "ptap")
    EDGES.append(right + RING)
    ring_x = right + RING / 2
    for nets, _, _, (bar_low, bar_high), rail_y in placed:
        DRAW.metal(1, left - 0.1, bar_low, right + 0.1, bar_high)
        DRAW.stack(ring_x, rail_y[source], 1, 3)

        # Rails
        for net, value in rail_y.items():
            stubs = [stub_x for other, stub_x, _ in nets if other == net]
            LOWER_RAILS.append((net, value, min(stubs + [ring_x]) - 0.2))
    return top + RING, right + RING, max(placed[0][4].values())


# Passive blocks

def lying(cell, x, band):
    """Place a vertical kit resistor along x, its implant from x and from the band's bottom.

    Returns the low and high heads as Metal1 boxes, and the implant's right end."""
    implant = boxes(cell, PSD)
    x0 = min(box[0] for box in implant)
    x1 = max(box[2] for box in implant)
    y0 = min(box[1] for box in implant)
    y1 = max(box[3] for box in implant)

    # Turn a quarter clockwise, so that the cell's (u, v) lands on (ox + v, oy - u)
    ox, oy = x - y0, band + x1
    DRAW.place(cell, ox, oy, rotation=-math.pi / 2)
    metal = boxes(cell, METAL[1])
    heads = [(ox + box[1], oy - box[2], ox + box[3], oy - box[0]) for box in (metal[0], metal[-1])]
    return heads, ox + y1


def main():
    print("layout: reading sizes from cells/opamp.spice", flush=True)

    # Bias mirror and output sources, three rows in the vdd well
    width, length, _ = finger("xmpl1")
    drain = {"xmpb": "ib", "xmpt": "tail", "xmpc": "ctail", "xmpl1": "outp", "xmpl2": "outn"}
    gate = {name: "ib" for name in drain}
    count = {name: finger(name)[2] // 2 for name in drain}
    for name in drain:
        assert finger(name)[:2] == (width, length), f"{name} differs from the output sources"
    side = count["xmpl1"]
    per_row = 2 * (side // 4)
    rows = [["xmpl1", "xmpl2"] * (per_row // 2) + ["xmpl2", "xmpl1"] * (per_row // 2)] * 2
    left_over = side - 2 * per_row
    left = ["xmpc"] * (count["xmpc"] // 2) + ["xmpt"] * (count["xmpt"] // 2) + ["xmpl1", "xmpl2"] * (left_over // 2)
    right = ["xmpc"] * (count["xmpc"] - count["xmpc"] // 2) + ["xmpt"] * (count["xmpt"] - count["xmpt"] // 2) \
        + ["xmpl1", "xmpl2"] * (left_over - left_over // 2)
    rows.append(left + ["xmpb"] * count["xmpb"] + right[::-1])
    all_rows = sum(rows, [])
    for name in drain:
        assert all_rows.count(name) == count[name], name
    print(f"layout: mirror rows of {[len(row) * 2 for row in rows]} fingers", flush=True)

    mirror = [[segment("pmos", width, length, *with_dummies(*units(row, gate, drain, "vdd"), "vdd"))]
              for row in reversed(rows)]
    y = module(0, 0.0, mirror, "vdd", "pmos")[0] + MODULE_GAP

    # Input pair in two rows, common centroid, and the start-up clamp
    width, length, count = finger("xmp1")
    half = count // 2
    pattern = ["xmp1", "xmp2", "xmp2", "xmp1"] * (half // 2) + ["xmp1", "xmp2"] * (half % 2)
    pattern = pattern[:half]
    mirrored = ["xmp2" if name == "xmp1" else "xmp1" for name in pattern]
    gate = {"xmp1": "inp", "xmp2": "inn"}
    drain = {"xmp1": "x1", "xmp2": "x2"}
    clamp_width, clamp_length, clamp_count = finger("xmk1", paired=False)
    pair = []
    for index, row in enumerate([mirrored, pattern]):
        gates, strips = with_dummies(*units(row, gate, drain, "tail"), "tail")
        segments = [segment("pmos", width, length, gates, strips)]
        if index == 1:
            segments.append(segment("pmos", clamp_width, clamp_length,
                                    *single("ib", "x1", "tail", clamp_count)))
            segments.append(segment("pmos", clamp_width, clamp_length,
                                    *single("ib", "x2", "tail", clamp_count, mirrored=True)))
        pair.append(segments)
    pair_top, pair_right, pair_rails = module(0, y, pair, "tail", "pmos")

    # CMFB error pair beside the input pair, one well spacing apart
    width, length, count = finger("xmc1", paired=False)
    segments = [segment("pmos", width, length, *single("cmg", "cmc", "ctail", count)),
                segment("pmos", width, length, *single("vcm", "cmd", "ctail", count, mirrored=True))]
    # Its rails cross the pair's, so they start one pitch above the pair's first rails.
    error_x = pair_right + MODULE_GAP + RING + RING_GAP
    error_floor = pair_rails + RAIL_PITCH - (RING + 0.6 + 0.9 + 0.3)
    error_top, _, _ = module(error_x, error_floor, [segments], "ctail", "pmos")
    y = max(pair_top, error_top) + WELL_TO_PTAP

    # First-stage loads and CMFB diodes, one row
    width, length, _ = finger("xml1")
    assert finger("xmd1")[:2] == (width, length)
    gate = {"xml1": "cmc", "xml2": "cmc", "xmd1": "cmc", "xmd2": "cmd"}
    drain = {"xml1": "x1", "xml2": "x2", "xmd1": "cmc", "xmd2": "cmd"}
    loads = finger("xml1")[2] // 2
    diodes = finger("xmd1")[2] // 2
    core = (["xml1", "xml2", "xml2", "xml1"] * loads)[:loads * 2]
    order = ["xmd2"] * (diodes // 2) + ["xmd1"] * (diodes // 2) + core + ["xmd1"] * (diodes - diodes // 2) \
        + ["xmd2"] * (diodes - diodes // 2)
    loads = [segment("nmos", width, length, *with_dummies(*units(order, gate, drain, "vss"), "vss"))]

    # Output drivers interdigitated, with the cross-coupled pair side by side in the middle
    width, length, count = finger("xmn1")
    gate = {"xmn1": "x1", "xmn2": "x2"}
    drain = {"xmn1": "outp", "xmn2": "outn"}
    half = (["xmn1", "xmn2", "xmn2", "xmn1"] * count)[:count // 2]
    other = ["xmn2" if name == "xmn1" else "xmn1" for name in half[::-1]]
    cross_width, cross_length, cross_count = finger("xmx1", paired=False)
    segments = [segment("nmos", width, length, *with_dummies(*units(half, gate, drain, "vss"), "vss")),
                segment("nmos", cross_width, cross_length, *single("x2", "x1", "vss", cross_count)),
                segment("nmos", cross_width, cross_length, *single("x1", "x2", "vss", cross_count, mirrored=True)),
                segment("nmos", width, length, *with_dummies(*units(other, gate, drain, "vss"), "vss"))]
    y = module(0, y, [loads, segments], "vss", "nmos")[0]
    transistor_top = y
    print(f"layout: transistor column {max(EDGES):.1f} um wide, {transistor_top:.1f} um tall", flush=True)

    # Spine channel
    nets = {net for net, _, _ in LOWER_RAILS} | {"z1", "z2", "m1", "m2", "mid", "cms"}
    nets = ["vdd"] + rail_order(nets - {"vdd", "vss"}, "vss")[::-1]
    channel = max(EDGES) + 1.5
    spine_x = {net: channel + index * SPINE_PITCH for index, net in enumerate(nets)}

    # Resistors below the transistors, lying along x in bands
    # A band holds one unit resistor and at most Rz on its right. R2 and each R1 have bands of
    # their own, R1's between the two cms bands where no joined heads pass. The p side sits low.
    unit = pcell("rppd", w=f"{microns(UNIT['w']):g}u", l=f"{microns(UNIT['l']):g}u", b="0")

    def resistor(name):
        device = SCHEMATIC[name]
        return pcell("rppd", w=f"{microns(device['w']):g}u", l=f"{microns(device['l']):g}u", b="0")

    bands = [[(resistor("xr2"), "vss", "mid")],
             [(unit, "outp", "sp1"), (resistor("xrz1"), "x1", "z1")],
             [(unit, "sp2", "sp1")],
             [(unit, "sp2", "sp3")],
             [(unit, "cms", "sp3")], [(resistor("xr11"), "m1", "mid")],
             [(resistor("xr12"), "m2", "mid")], [(unit, "cms", "sn3")],
             [(unit, "sn2", "sn3")],
             [(unit, "sn2", "sn1")],
             [(unit, "outn", "sn1"), (resistor("xrz2"), "x2", "z2")]]
    internal = {"sp1", "sp2", "sp3", "sn1", "sn2", "sn3"}

    # Measure the bands
    heights = []
    for items in bands:
        implant = [boxes(cell, PSD) for cell, _, _ in items]
        heights.append(max(max(box[2] for box in found) - min(box[0] for box in found) for found in implant))
    block_height = sum(heights) + RESISTOR_GAP * (len(bands) - 1) + 2 * (RESISTOR_RING_GAP + RING)
    bottom = -WELL_TO_PTAP - block_height
    band = bottom + RING + RESISTOR_RING_GAP
    left = 0.0
    heads = []
    block_right = left
    for items, height in zip(bands, heights):
        cursor = left
        slot = 0
        for cell, low_net, high_net in items:
            (low, high), cursor = lying(cell, cursor, band)
            for box, net in ((low, low_net), (high, high_net)):
                head_x = (box[0] + box[2]) / 2
                if net in internal:
                    heads.append((net, box))
                    continue

                # Take the next rail slot of the band, with a Metal1 jog from the head
                rail = band + 0.45 + slot * RAIL_PITCH
                slot += 1
                DRAW.metal(1, box[0], min(box[1], rail - 0.2), box[2], max(box[3], rail + 0.2))
                DRAW.stack(head_x, rail, 1, 3)
                start = head_x - 0.2 if head_x < spine_x[net] else head_x + 0.2
                LOWER_RAILS.append((net, rail, start))
                if net == "vss":
                    vss_rail = rail
            block_right = max(block_right, cursor)
            cursor += RESISTOR_GAP
        band += height + RESISTOR_GAP

    # Join the unit resistors in series
    for net in sorted(internal):
        joined = [box for other, box in heads if other == net]
        DRAW.metal(1, min(box[0] for box in joined), min(box[1] for box in joined),
                   max(box[2] for box in joined), max(box[3] for box in joined))

    # Ring, tied to the vss rail on its left side
    inner = (left - RESISTOR_RING_GAP, bottom + RING, block_right + RESISTOR_RING_GAP, -WELL_TO_PTAP - RING)
    DRAW.ring(*inner, "ptap")
    ring_x = inner[0] - RING / 2
    DRAW.stack(ring_x, vss_rail, 1, 3)
    LOWER_RAILS.append(("vss", vss_rail, ring_x - 0.2))
    print(f"layout: resistor block {inner[2] - inner[0]:.1f} um wide, {inner[3] - inner[1]:.1f} um tall",
          flush=True)

    # Capacitors above the transistors, the p side left and the n side right
    # Each row takes its rails in the gap below it, on Metal5 to the spines.
    def capacitor(name):
        device = SCHEMATIC[name]
        return pcell("cmim", w=f"{microns(device['w']):g}u", l=f"{microns(device['l']):g}u"), device["nodes"]

    cap_rows = [["xcsp", "xcsn"], ["xcc21", "xcc22"], ["xcc11", "xcc12"]]
    cap_cells = [[capacitor(name) for name in row] for row in cap_rows]
    cap_plates = [[boxes(cell, METAL[5])[0] for cell, _ in cells] for cells in cap_cells]

    # Metal5 carries only the capacitors' rails, so the stack starts at the resistor block
    floor = bottom
    for row, cells, plates in zip(cap_rows, cap_cells, cap_plates):
        span = sum(plate[2] - plate[0] for plate in plates) + 4.0 * (len(row) - 1)
        x = channel - 1.0 - span
        tabs = []
        placed = []
        for (cell, (top_net, bottom_net)), plate in zip(cells, plates):
            placed.append((cell, x - plate[0], plate))
            right = x + plate[2] - plate[0]
            tabs += [(right - 1.0, bottom_net, "bottom"), (right - 4.0, top_net, "top")]
            x = right + 4.0
        gap = 1.5 + len(tabs) * UPPER_PITCH
        cap_y = floor + gap
        for cell, origin, plate in placed:
            DRAW.place(cell, origin, cap_y - plate[1])
        for index, (tab_x, net, plate_side) in enumerate(sorted(tabs, reverse=True)):
            y = cap_y - 1.0 - index * UPPER_PITCH
            if plate_side == "bottom":
                DRAW.metal(5, tab_x - UPPER_RAIL / 2, y - UPPER_RAIL / 2, tab_x + UPPER_RAIL / 2, cap_y + 0.5)
            else:
                DRAW.metal(6, tab_x - TOPMETAL_WIDTH / 2, y - TOPMETAL_WIDTH / 2, tab_x + TOPMETAL_WIDTH / 2,
                           cap_y + 0.6 + TOPMETAL_WIDTH)
                DRAW.cut(5, tab_x, y)
            UPPER_RAILS.append((net, y, tab_x))
        floor = cap_y + max(plate[3] - plate[1] for _, _, plate in placed) + 1.0
    print(f"layout: capacitors {floor - bottom:.1f} um tall over the transistors and resistors", flush=True)

    # Rails and spines
    for net, y, start in LOWER_RAILS:
        end = spine_x[net] + (0.25 if start < spine_x[net] else -0.25)
        # A rail shorter than two via pads and their spacing would leave a Metal3 notch
        # between its pads (M3.b), so it takes the pads' height.
        half = RAIL / 2 if abs(end - start) > 1.2 else VIA_SIZE / 2 + 0.1
        DRAW.metal(3, start, y - half, end, y + half)
        DRAW.cut(3, spine_x[net], y)
    for net, y, start in UPPER_RAILS:
        end = spine_x[net] + (0.25 if start < spine_x[net] else -0.25)
        DRAW.metal(5, end, y - UPPER_RAIL / 2, start, y + UPPER_RAIL / 2)
        DRAW.cut(4, spine_x[net], y)
    for net in nets:
        ys = [y for other, y, _ in LOWER_RAILS + UPPER_RAILS if other == net]
        x = spine_x[net]
        DRAW.metal(4, x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)

    # Port labels on the spines
    ports = SCHEMATIC_PORTS
    for net in ports:
        ys = [y for other, y, _ in LOWER_RAILS + UPPER_RAILS if other == net]
        TOP.add(gdstk.Label(net, (spine_x[net], snap(max(ys))), layer=TEXT[4][0], texttype=TEXT[4][1]))

    (x0, y0), (x1, y1) = TOP.bounding_box()
    print(f"layout: {x1 - x0:.1f} um by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", flush=True)
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, "opamp.gds")
    LIBRARY.write_gds(path)
    print(f"layout: wrote {os.path.relpath(path, ROOT)}", flush=True)


if __name__ == "__main__":
    main()
