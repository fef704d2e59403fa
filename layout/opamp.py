# Filter op-amp layout
#
# Device sizes come from cells/opamp.spice and cells/unit_res.spice, so a
# resize there is a rerun of `make layout`. Devices are the kit's PCells,
# drawn one at a time through layout/drawing.py, which holds the rules and helpers
# that every block shares.
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (METAL, MODULE_GAP, PSD, RAIL, RAIL_PITCH, RESISTOR_GAP, RESISTOR_RING_GAP,  # noqa: E402
                     RING, RING_GAP, SPINE, SPINE_PITCH, TOPMETAL_WIDTH, UPPER_PITCH, UPPER_RAIL,
                     VIA_SIZE, WELL_TO_PTAP, Layout, boxes, microns, read_ports, read_subcircuit,
                     single, transistor_row, units, with_dummies)
from drawing import segment as kit_segment  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Schematic
SCHEMATIC_PORTS = read_ports(os.path.join(ROOT, "cells", "opamp.spice"), "opamp")
SCHEMATIC = read_subcircuit(os.path.join(ROOT, "cells", "opamp.spice"), "opamp")
UNIT = read_subcircuit(os.path.join(ROOT, "cells", "unit_res.spice"), "unit_res")["xr"]


def finger(name, paired=True):
    """Finger width, length and count of one transistor of the schematic."""
    device = SCHEMATIC[name]
    count = int(device.get("ng", "1"))
    if paired and count % 2:
        raise SystemExit(f"opamp.py: {name} needs an even finger count, to share drains in pairs")
    return microns(device["w"]) / count, microns(device["l"]), count


LAYOUT = Layout("opamp")
TOP = LAYOUT.top
DRAW = LAYOUT.draw
pcell = LAYOUT.pcell

# Rails and spines, filled as modules are placed
LOWER_RAILS = []   # (net, y, x_start) on Metal3, to the spine from either side
UPPER_RAILS = []   # (net, y, x_start) on Metal5, the capacitors' rails to the spine
EDGES = []         # right edges of the transistor rows


def segment(kind, width, length, gates, strips):
    return kit_segment(LAYOUT, kind, width, length, gates, strips)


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
        nets, (x0, y0, x1, y1), bar_bottom = transistor_row(LAYOUT, x, y, segments, source)
        order = rail_order({net for net, _, _ in nets} - {source}, source)

        # Rails over the row's own diffusion, Metal3 clears every lower layer
        rail_y = {net: y0 + 0.3 + index * RAIL_PITCH for index, net in enumerate(order)}

        # Stubs up or down to the rails
        DRAW.stubs(nets, rail_y)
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
    for net in SCHEMATIC_PORTS:
        ys = [y for other, y, _ in LOWER_RAILS + UPPER_RAILS if other == net]
        DRAW.label(net, 4, spine_x[net], max(ys))
    LAYOUT.write()

if __name__ == "__main__":
    main()
