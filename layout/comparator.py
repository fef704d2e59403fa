# Tuning comparator layout
#
# Device sizes come from cells/comparator.spice, so a resize there is a rerun of
# this script. Devices are the kit's PCells, drawn one at a time through
# layout/drawing.py, which holds the rules and helpers that every block shares.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, METAL, PSD, RAIL, RAIL_PITCH, RESISTOR_GAP, RESISTOR_RING_GAP, RING,  # noqa: E402
                     RING_GAP, SPINE, SPINE_PITCH, VIA, VIA_SIZE, WELL_TO_PTAP, Layout, boxes,
                     microns, read_ports, read_subcircuit, single, transistor_row, units,
                     with_dummies)
from drawing import segment as kit_segment  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Schematic
CELL_FILE = os.path.join(ROOT, "cells", "comparator.spice")
SCHEMATIC_PORTS = read_ports(CELL_FILE, "comparator")
SCHEMATIC = read_subcircuit(CELL_FILE, "comparator")

# Each load is drawn as this many equal bars in series; LVS merges them back
LOAD_BARS = 8
GROUP_GAP = 1.4      # between groups of one row, each with its own source bar
BAR_REACH = 0.7      # source bar past a group's outer edge, for its Metal2 stub

LAYOUT = Layout("comparator")
DRAW = LAYOUT.draw

# Rails and spines, filled as modules are placed
RAILS = []         # (net, y, x0, x1) on Metal3; x1 None runs to the net's channel spines
EDGES = []         # right edges of the modules
PAIR_SPINE = {}    # x of each pair net's spine, mirrored about the axis

# Pairs whose nets must see the same wiring, innermost spines first
# Each pair's spines sit mirrored about the comparator's axis, and a rail runs from a
# net's own side to its spine, so the A side's wiring is the mirror of the B side's.
PAIRS = [("dp", "dn"), ("inp", "inn"), ("xa", "xb"), ("outa", "outb")]
PAIR_NETS = {net for pair in PAIRS for net in pair}

# Other nets in a channel on the right, with full-width rails, the clock far from the decision
CHANNEL = ["latch", "latchn", "vdd", "ib", "tail", "sum", "hold", "holdn", "holdsum", "holdnsum", "outp", "vss"]


def size(name):
    """Finger width, length and count of one transistor of the schematic."""
    device = SCHEMATIC[name]
    count = int(device.get("ng", "1"))
    return microns(device["w"]) / count, microns(device["l"]), count


def kind(name):
    return "pmos" if SCHEMATIC[name]["model"].endswith("pmos") else "nmos"


def alone(name, mirrored=False):
    """One transistor after its dummies, with its own source."""
    gate, drain, source = (SCHEMATIC[name]["nodes"][index] for index in (1, 0, 2))
    width, length, count = size(name)
    gates, strips = single(gate, drain, source, count, mirrored)
    return kit_segment(LAYOUT, kind(name), width, length, gates, strips)


def span(segments, gap=1.2):
    """Width of segments placed side by side, diffusion to diffusion."""
    total = 0.0
    for item in segments:
        activ = boxes(item["cell"], ACTIV)
        total += max(box[2] for box in activ) - min(box[0] for box in activ) + gap
    return total - gap


def rail_slots(landings, quiet):
    """Rail slots from the bottom: both rails of a pair share a slot where they do
    not overlap, then one slot for each other net, the quiet one first."""
    def extent(net):
        xs = [x for other, x, _ in landings if other == net]
        return (net, min(xs + [PAIR_SPINE[net]]) - 0.2, max(xs + [PAIR_SPINE[net]]) + 0.2) if xs else None

    def clear(items, slot):
        return all(b + 0.3 <= x0 or x1 + 0.3 <= a for _, a, b in slot for _, x0, x1 in items)

    slots = []
    for pair in PAIRS:
        items = [item for item in map(extent, pair) if item]
        if not items:
            continue
        if not clear(items[:1], items[1:]):
            # Rails that overlap lie one above the other, between two quiet rails
            slots += [[(quiet, None, None)]] + [[item] for item in items] + [[(quiet, None, None)]]
            continue
        for slot in slots:
            if clear(items, slot):
                slot += items
                break
        else:
            slots.append(items)
    others = {net for net, _, _ in landings} - PAIR_NETS - {quiet}
    order = [quiet] + [net for net in CHANNEL if net in others]
    assert set(order) >= others, f"no channel spine for {sorted(others - set(order))}"
    return slots + [[(net, None, None)] for net in order]


def module(floor, rows, well, axis):
    """Rows of transistor groups in one tap ring, with stubs and Metal3 rails.

    A row is (before, centred, after): groups (source, segments) centred on the axis,
    with groups placed to their left and right. Returns the ring's outer top."""
    ring_net = "vdd" if well == "ntap" else "vss"
    y = floor + RING + 0.6 + 0.9
    placed = []
    for before, centred, after in rows:
        widths = [span(segments) + GROUP_GAP for _, segments in before + centred]
        x = axis - sum(widths[len(before):]) / 2 + GROUP_GAP / 2 - sum(widths[:len(before)])
        landings = []
        bars = []
        left_edge, right_edge, row_top = None, None, y
        for source, segments in before + centred + after:
            nets, (x0, y0, x1, y1), bar_bottom = transistor_row(LAYOUT, x, y, segments, source)
            landings += nets

            # Source bar below the group, with a via up to its rail on the side away from the axis
            if (x0 + x1) / 2 < axis:
                bars.append((x0 - BAR_REACH, y + bar_bottom, x1 + 0.1, y - 0.3))
                via_x = x0 - BAR_REACH + 0.25
            else:
                bars.append((x0 - 0.1, y + bar_bottom, x1 + BAR_REACH, y - 0.3))
                via_x = x1 + BAR_REACH - 0.25
            via_y = y + bar_bottom + 0.3
            DRAW.square(VIA[1], via_x, via_y, VIA_SIZE)
            landings.append((source, via_x, via_y - 0.15))
            left_edge = x0 if left_edge is None else min(left_edge, x0)
            right_edge = x1 if right_edge is None else max(right_edge, x1)
            row_top = max(row_top, y1)
            x = x1 + GROUP_GAP
        for bar in bars:
            DRAW.metal(1, *bar)

        # Rails wholly below or wholly above the row's landings
        # Then every stub crosses both rails of a pair or neither.
        slots = rail_slots(landings, ring_net)
        above = [stub_y for _, _, stub_y in landings if stub_y > y]
        first = y + 0.3
        if first + (len(slots) - 1) * RAIL_PITCH + RAIL / 2 + 0.25 > min(above):
            first = max(above) + 0.3 + 0.4
        rails = [(net, first + index * RAIL_PITCH, x0, x1)
                 for index, slot in enumerate(slots) for net, x0, x1 in slot]
        rail_y = {net: value for net, value, _, _ in rails}

        # Stubs up or down to the rails
        DRAW.stubs(landings, rail_y)
        placed.append((left_edge, right_edge, rails))
        row_top = max(row_top + 0.6, max(value for _, value, _, _ in rails) + RAIL / 2)
        y = row_top + 0.4 + 0.9

    # Ring, tied to each rail of its net
    left = min(item[0] for item in placed) - RING_GAP
    right = max(item[1] for item in placed) + RING_GAP
    top = row_top + 0.6
    DRAW.ring(left, floor + RING, right, top, well)
    EDGES.append(right + RING)
    ring_x = right + RING / 2
    for _, _, rails in placed:
        for net, value, x0, x1 in rails:
            if net == ring_net:
                DRAW.stack(ring_x, value, 1, 3)
            RAILS.append((net, value, left - RING - 0.2 if x0 is None else x0, x1))
    return top + RING


def loads(floor):
    """Both preamplifier loads as interleaved bars in series, in one ptap ring.

    Returns the ring's outer top, its centre and each drain end's head and rail height."""
    length = microns(SCHEMATIC["xloadp"]["l"])
    width = microns(SCHEMATIC["xloadp"]["w"])
    assert SCHEMATIC["xloadn"]["l"] == SCHEMATIC["xloadp"]["l"], "the loads differ"
    bar_length = round(length / LOAD_BARS, 4)
    assert abs(bar_length * LOAD_BARS - length) < 0.01, "the load does not split into grid bars"
    cell = LAYOUT.pcell("rppd", w=f"{width:g}u", l=f"{bar_length:g}u", b="0")
    implant = boxes(cell, PSD)
    implant_left = min(box[0] for box in implant)
    implant_right = max(box[2] for box in implant)
    implant_bottom = min(box[1] for box in implant)
    implant_top = max(box[3] for box in implant)
    heads = boxes(cell, METAL[1])
    low_head, high_head = heads[0], heads[-1]
    pitch = implant_right - implant_left + RESISTOR_GAP

    # Interleave the two loads as ABBA, so that their centroids coincide
    order = (["p", "n", "n", "p"] * LOAD_BARS)[:2 * LOAD_BARS]
    count = len(order)
    start = RING + RESISTOR_RING_GAP - implant_left
    inner_bottom = floor + RING
    # Leave room below the low heads for the two drain rails
    origin_y = inner_bottom + RESISTOR_RING_GAP - implant_bottom + 1.3
    centres = []
    for index in range(count):
        x = start + index * pitch
        DRAW.place(cell, x, origin_y)
        centres.append(x + (low_head[0] + low_head[2]) / 2)
    low = [origin_y + (low_head[1] + low_head[3]) / 2, low_head[3] - low_head[1]]
    high = [origin_y + (high_head[1] + high_head[3]) / 2, high_head[3] - high_head[1]]
    head_half = (low_head[2] - low_head[0]) / 2
    print(f"layout: loads of {LOAD_BARS} bars of {bar_length:g} um a side, {count} bars in all", flush=True)

    # Series jumpers, alternately at the high and low heads
    # A neighbour is joined on Metal1, a bar three over on Metal2 across the pair between.
    ends = {}
    for name in "pn":
        bars = [index for index, other in enumerate(order) if other == name]
        for step, (first, second) in enumerate(zip(bars, bars[1:])):
            head_y, head_height = high if step % 2 == 0 else low
            a, b = centres[first], centres[second]
            if second - first == 1:
                DRAW.metal(1, a, head_y - head_height / 2, b, head_y + head_height / 2)
            else:
                for x in (a, b):
                    DRAW.square(VIA[1], x, head_y, VIA_SIZE)
                DRAW.metal(2, a - 0.2, head_y - 0.15, b + 0.2, head_y + 0.15)
        ends[name] = (bars[0], bars[-1])

    # Ring, with the vss ends of both loads jogged down into it
    inner = (start + implant_left - RESISTOR_RING_GAP, inner_bottom,
             start + (count - 1) * pitch + implant_right + RESISTOR_RING_GAP,
             origin_y + implant_top + RESISTOR_RING_GAP)
    DRAW.ring(*inner, "ptap")
    for name in "pn":
        x = centres[ends[name][1]]
        DRAW.metal(1, x - head_half, inner_bottom - 0.1, x + head_half, low[0] + low[1] / 2)

    # Drain ends down to rail heights below the heads, one for each load
    drains = []
    for level, name in enumerate("pn"):
        x = centres[ends[name][0]]
        rail = low[0] - level * RAIL_PITCH
        DRAW.metal(1, x - head_half, rail - 0.2, x + head_half, low[0] + low[1] / 2)
        DRAW.stack(x, rail, 1, 3)
        drains.append(("d" + name, x, rail))

    # Ring to the vss spine, halfway up its left side
    ring_x = inner[0] - RING / 2
    ring_y = (inner[1] + inner[3]) / 2
    DRAW.stack(ring_x, ring_y, 1, 3)
    RAILS.append(("vss", ring_y, ring_x - 0.2, None))
    EDGES.append(inner[2] + RING)
    return inner[3] + RING, (inner[0] + inner[2]) / 2, drains


def main():
    print("layout: reading sizes from cells/comparator.spice", flush=True)
    for name in ("xinp", "xinn"):
        if size(name)[2] % 4:
            raise SystemExit(f"comparator.py: {name} needs a multiple of 4 fingers for the cross-quad")

    # Input pair as a cross-quad, two rows of units that share drains
    width, length, count = size("xinp")
    gate = {"xinp": "inp", "xinn": "inn"}
    drain = {"xinp": "dp", "xinn": "dn"}
    half = count // 2
    pattern = (["xinp", "xinn", "xinn", "xinp"] * half)[:half]
    swapped = ["xinn" if name == "xinp" else "xinp" for name in pattern]
    pair_rows = [([], [("tail", [kit_segment(LAYOUT, "pmos", width, length,
                                         *with_dummies(*units(row, gate, drain, "tail"), "tail"))])], [])
                 for row in (pattern, swapped)]

    # Bias mirror, one row of units with dummies
    width, length, _ = size("xbias")
    assert size("xtail")[:2] == (width, length), "the mirror's devices differ"
    mirror_drain = {"xbias": "ib", "xtail": "tail"}
    mirror_gate = {"xbias": "ib", "xtail": "ib"}
    mirror_order = ["xbias"] * (size("xbias")[2] // 2) + ["xtail"] * (size("xtail")[2] // 2)
    mirror = kit_segment(LAYOUT, "pmos", width, length,
                         *with_dummies(*units(mirror_order, mirror_gate, mirror_drain, "vdd"), "vdd"))
    mirror_row = ([], [("vdd", [mirror])], [])

    # Latch switch on the axis, flanked by the hold latch's vdd side
    # xresetp1 takes outa and xsetp1 outb, so both latch outputs see one gate each side.
    switch_row = ([], [("vdd", [alone("xclockp"), alone("xresetp1"), alone("xswitch"),
                                alone("xsetp1", mirrored=True), alone("xoutp", mirrored=True)])], [])

    # Latch input pair and the cross-coupled PMOS, mirrored about the axis
    sum_row = ([], [("sum", [alone("xlatchp"), alone("xlatchn", mirrored=True)])], [])
    cross_row = ([("holdnsum", [alone("xresetp2")])],
                 [("xa", [alone("xcrossp1")]), ("xb", [alone("xcrossp2", mirrored=True)])],
                 [("holdsum", [alone("xsetp2", mirrored=True)])])

    # Latch NMOS and resets mirrored, then the clock and hold logic
    latch_row = ([], [("vss", [alone("xresetxa"), alone("xreseta"), alone("xcrossn1"),
                               alone("xcrossn2", mirrored=True), alone("xresetb", mirrored=True),
                               alone("xresetxb", mirrored=True)])], [])
    logic_row = ([], [("vss", [alone("xclockn"), alone("xresetn1"), alone("xresetn2"),
                               alone("xsetn2", mirrored=True), alone("xsetn1", mirrored=True),
                               alone("xoutn", mirrored=True)])], [])
    pmos_rows = pair_rows + [mirror_row, switch_row, sum_row, cross_row]
    nmos_rows = [latch_row, logic_row]

    # Half width of each row, from its left end to the axis
    def reach(row):
        before = sum(span(segments) + GROUP_GAP for _, segments in row[0])
        centred = sum(span(segments) + GROUP_GAP for _, segments in row[1]) - GROUP_GAP
        return before + centred / 2

    # Loads at the bottom, the transistors' axis over their middle unless the rows need more
    top, centre, drains = loads(0.0)
    axis = max(max(reach(row) for row in pmos_rows + nmos_rows) + BAR_REACH + RING_GAP + RING, centre)
    print(f"layout: axis at x = {axis:.2f} um", flush=True)
    for index, (a_net, b_net) in enumerate(PAIRS):
        PAIR_SPINE[a_net] = axis - SPINE_PITCH / 2 - index * SPINE_PITCH
        PAIR_SPINE[b_net] = axis + SPINE_PITCH / 2 + index * SPINE_PITCH
    for net, x, rail in drains:
        RAILS.append((net, rail, min(x, PAIR_SPINE[net]) - 0.2, max(x, PAIR_SPINE[net]) + 0.2))

    # The PMOS well, then the NMOS rows
    top = module(top + WELL_TO_PTAP, pmos_rows, "ntap", axis)
    top = module(top + WELL_TO_PTAP, nmos_rows, "ptap", axis)
    print(f"layout: {top:.1f} um tall before the channel", flush=True)

    # Channel of the other nets' spines on the right
    channel = max(EDGES[1:]) + 1.5
    spines = [(net, channel + index * SPINE_PITCH) for index, net in enumerate(CHANNEL)]
    spines += [(net, x) for net, x in PAIR_SPINE.items()]
    spine_x = dict(spines)

    # Rails to their spines, a pair net's within its span
    for net, y, x0, x1 in RAILS:
        crossings = [x for other, x in spines if other == net]
        end = max(crossings) + 0.2 if x1 is None else x1
        # A rail shorter than two via pads and their spacing would leave a Metal3 notch
        # between its pads (M3.b), so it takes the pads' height.
        half = RAIL / 2 if end - x0 > 1.2 else VIA_SIZE / 2 + 0.1
        DRAW.metal(3, x0, y - half, end, y + half)
        for x in crossings:
            DRAW.cut(3, x, y)

    # Spines over their rails
    for net, x in spines:
        ys = [y for other, y, _, _ in RAILS if other == net]
        DRAW.metal(4, x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)

    # Port labels on the spines
    for net in SCHEMATIC_PORTS:
        ys = [y for other, y, _, _ in RAILS if other == net]
        if not ys:
            raise SystemExit(f"comparator.py: port {net} has no rail")
        DRAW.label(net, 4, spine_x[net], max(ys))
    LAYOUT.write()


if __name__ == "__main__":
    main()
