# Layout drawing kit
#
# What every block's layout script needs: the kit's layers and rule values, the
# schematic reader, the kit's PCells drawn one at a time, and the drawing helpers.
# A block's own script holds only its floorplan.
import os
import re
import subprocess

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
MIM = (36, 0)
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
TOPMETAL_SPACE = 1.64     # TM1.b
MIM_SPACE = 0.60          # MIM.b
METAL5_OVER_MIM = 0.60    # MIM.c


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Schematic

def read_subcircuit(path, name):
    """Return the instance lines of one subcircuit as dictionaries."""
    devices = {}
    inside = False
    for line in open(path):
        words = line.split("*", 1)[0].split("$", 1)[0].split()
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


def read_ports(path, name):
    """Return the port names of one subcircuit, in order."""
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SystemExit(f"layout: no subcircuit {name} in {path}")


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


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

    def stubs(self, landings, rail_y):
        """Metal2 stubs from each (net, x, y) landing to its net's Metal3 rail, with the via."""
        for net, stub_x, stub_y in landings:
            rail = rail_y[net]
            low, high = min(stub_y, rail - 0.15), max(stub_y + 0.3, rail + 0.15)

            # Keep a stub beside its rail over the Metal2 minimum area
            if high - low < STUB:
                low, high = (low, low + STUB) if rail < stub_y + 0.15 else (high - STUB, high)
            self.metal(2, stub_x - WIRE / 2, low, stub_x + WIRE / 2, high)
            self.square(VIA[2], stub_x, rail, VIA_SIZE)

    def place(self, child, x, y, rotation=0):
        self.cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation))

    def label(self, net, level, x, y):
        """Name a port on a metal level, in the top cell."""
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[level][0], texttype=TEXT[level][1]))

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


# Kit devices

class Layout:
    """One block's GDS library: its top cell, its drawing and the kit devices it places."""

    def __init__(self, name):
        self.name = name
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.devices = {}
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.draw = Drawing(self.top)

    def pcell(self, device, **params):
        """Draw one kit device once, and return its gdstk cell."""
        text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", f"{device}_{text}")
        path = os.path.join(PCELLS, name + ".gds")
        if not os.path.exists(path):
            os.makedirs(PCELLS, exist_ok=True)
            python = os.environ.get("PYTHON_EXE", "python3")
            arguments = [f"{key}={value}" for key, value in params.items()]

            # Write beside the cache and rename, so that two scripts never read half a file.
            # KLayout takes the format from the name, so the partial file ends in .gds too.
            partial = f"{path[:-4]}_{os.getpid()}_partial.gds"
            subprocess.run([python, os.path.join(ROOT, "layout", "pcell.py"), partial, device, name]
                           + arguments, check=True)
            os.replace(partial, path)
        if name not in self.devices:
            cell = gdstk.read_gds(path).cells[0]
            self.library.add(cell)
            self.devices[name] = cell
        return self.devices[name]

    def write(self):
        """Write build/gds/NAME.gds and print its size."""
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"layout: {x1 - x0:.1f} um by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", flush=True)
        os.makedirs(BUILD, exist_ok=True)
        path = os.path.join(BUILD, self.name + ".gds")
        self.library.write_gds(path)
        print(f"layout: wrote {os.path.relpath(path, ROOT)}", flush=True)
        return path


# Transistor rows

def single(gate, drain, source, count, mirrored=False):
    """Gate and strip nets of a device drawn alone, after two dummies."""
    gates = [source] * 2 + [gate] * count
    strips = [source] * 3 + [drain if index % 2 == 0 else source for index in range(count)]
    return (gates[::-1], strips[::-1]) if mirrored else (gates, strips)


def units(order, gate_of, drain_of, source):
    """Gate and strip nets for pairs of fingers that share a drain."""
    gates, strips = [], [source]
    for device in order:
        gates += [gate_of[device]] * 2
        strips += [drain_of[device], source]
    return gates, strips


def with_dummies(gates, strips, source, count=2):
    return [source] * count + gates + [source] * count, [source] * count + strips + [source] * count


def segment(layout, kind, width, length, gates, strips):
    """One PCell of len(gates) fingers with the net of each gate and strip."""
    assert len(strips) == len(gates) + 1
    cell = layout.pcell(kind, w=f"{snap(width * len(gates)):g}u", l=f"{length:g}u", ng=str(len(gates)))
    return {"cell": cell, "width": width, "length": length, "gates": gates, "strips": strips,
            "kind": kind}


def transistor_row(layout, x, y, segments, source, gap=1.2):
    """Place segments side by side, strap gates and strips, and return the row's box.

    Returns each net's Metal2 landing (net, x, y), the row's box and the source bar's
    bottom below y. Strips of the source net run down to a Metal1 bar that the caller draws."""
    draw = layout.draw
    placed = []
    cursor = x
    for item in segments:
        activ = boxes(item["cell"], ACTIV)
        left = min(box[0] for box in activ)
        draw.place(item["cell"], cursor - left, y)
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
                draw.metal(1, centre - 0.08, y + bar_bottom, centre + 0.08, y + 0.01)
            else:
                via_y = y + width - 0.25
                draw.metal(1, centre - 0.105, via_y - 0.15, centre + 0.105, via_y + 0.15)
                draw.square(VIA[1], centre, via_y, VIA_SIZE)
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
                raise SystemExit(f"layout: no strip for the gate run {net} at finger {first}")
        bar_y0, bar_y1 = y + width + 0.30, y + width + 0.60
        for (net, first, last), pad in zip(runs, pads):
            poly_left = fingers[first][0] - (0.09 if item["length"] < 0.3 else 0)
            poly_right = fingers[last][1] + (0.09 if item["length"] < 0.3 else 0)
            for a, b in fingers[first:last + 1]:
                draw.box(GATPOLY, a, y + width, b, bar_y1)
            draw.box(GATPOLY, poly_left, bar_y0, poly_right, bar_y1)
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
            draw.metal(1, left, bar_y0, right, bar_y1)
            inner_left = max(left, poly_left + 0.07)
            inner_right = min(right, poly_right - 0.07)
            if inner_right - inner_left < CONTACT:
                raise SystemExit(f"layout: no room for a gate contact on {net}")
            draw.contacts(inner_left, bar_y0, inner_right, bar_y1)
            via_y = (bar_y0 + bar_y1) / 2
            draw.square(VIA[1], pad_x, via_y, VIA_SIZE)
            nets.append((net, pad_x, via_y - 0.15))

    left_edge = placed[0][0]
    right_edge = cursor - gap
    return nets, (left_edge, y, right_edge, y + top_width), bar_bottom
