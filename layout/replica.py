# Tuning replica layout
#
# Device sizes come from cells/replica.spice and cells/unit_res.spice, so a resize
# there is a rerun of this script. The integrating bank is the filter banks' MIM
# array from layout/capacitor_array.py, in bank_c13's arrangement with the replica's
# own unit. The unit resistors stand in a column at the left, the switches, the
# comparator's input switches and their gate logic sit in two small modules above them,
# and every net reaches a Metal4 spine in a channel between the column and the array.
# Bit 3's small trim unit sits above the modules.
#
# Plates
# The array joins the bottom plates (Metal5) of every active unit into one strip a row
# and gives each group its own top plate (TopMetal1), as bank_c13 needs for its op-amp
# output. The replica's common net is vc, so here the bottom plates face vc and the top
# plates face vss (fixed part and trim) or a bit's switch node. The price is on vc: the
# extracted node carries 150 fF to vss, mostly the strips' area and fringe to the
# substrate, and none of it scales with the units. The dummy buses stand 2 um from the
# strips rather than the banks' 0.6 um, which took 26 fF of it. Top plates on vc would
# keep the Metal5 off the node, but the array has one bottom-plate net for all groups,
# and each bit needs its own.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from capacitor_array import CapacitorArray, choose_columns  # noqa: E402
from drawing import (METAL, PSD, RAIL, RAIL_PITCH, RESISTOR_GAP, RESISTOR_RING_GAP, RING, RING_GAP,  # noqa: E402
                     SPINE, SPINE_PITCH, TOPMETAL_WIDTH, VIA, VIA_SIZE, WELL_TO_PTAP, WIRE, Layout,
                     boxes, microns, read_ports, read_subcircuit, single, transistor_row)
from drawing import segment as kit_segment  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Schematic
CELL_FILE = os.path.join(ROOT, "cells", "replica.spice")
SCHEMATIC_PORTS = read_ports(CELL_FILE, "replica")
SCHEMATIC = read_subcircuit(CELL_FILE, "replica")
UNIT = read_subcircuit(os.path.join(ROOT, "cells", "unit_res.spice"), "unit_res")["xr"]
BANK = read_subcircuit(os.path.join(ROOT, "cells", "bank_c13.spice"), "bank_c13")

LAYOUT = Layout("replica")
DRAW = LAYOUT.draw

# Metal5 plate strip to the dummy bus beside it, against 0.6 um in the banks
# 1.2 um took 19 fF off vc and 2 um 26 fF; 3 and 4 um took under 3 fF more.
EDGE_SPACE = 2.0

# Rails and spines, filled as modules are placed
RAILS = []         # (net, y, x_start) on Metal3, each runs right to its spine or trunk


def segment(kind, width, length, gates, strips):
    return kit_segment(LAYOUT, kind, width, length, gates, strips)


def device(name):
    """Finger width, length and count of one transistor of the schematic."""
    found = SCHEMATIC[name]
    count = int(found.get("ng", "1"))
    return microns(found["w"]) / count, microns(found["l"]), count


def switch(name, kind="nmos"):
    """One schematic transistor drawn alone after two dummies of its source."""
    drain, gate, source, _ = SCHEMATIC[name]["nodes"]
    width, length, count = device(name)
    return segment(kind, width, length, *single(gate, drain, source, count))


def module(x, floor, rows, kind):
    """Rows of transistors in one tap ring, with stubs and Metal3 rails; returns the ring's outer box.

    rows holds (segments, source) pairs. A row whose source is the ring's net has its
    source bar joined to the ring. Any other source gets a bar of its own and a rail at it."""
    ring_net = "vdd" if kind == "pmos" else "vss"
    y = floor + RING + 0.6 + 0.9
    placed = []
    for segments, source in rows:
        nets, (x0, y0, x1, y1), bar_bottom = transistor_row(LAYOUT, x, y, segments, source)
        order = sorted({net for net, _, _ in nets} - {source})
        rail_y = {net: y0 + 0.3 + index * RAIL_PITCH for index, net in enumerate(order)}
        bar = (y0 + bar_bottom, y0 - 0.3)
        rail_y[source] = (bar[0] + bar[1]) / 2 if source != ring_net else y0 + 0.3 + len(order) * RAIL_PITCH

        # Stubs up or down to the rails
        DRAW.stubs(nets, rail_y)
        placed.append((nets, x0, x1, bar, rail_y, source))
        row_top = max(y1 + 0.6, max(rail_y.values()) + RAIL / 2)
        y = row_top + 0.4 - bar_bottom

    # Ring and source bars
    left = min(item[1] for item in placed) - RING_GAP
    right = max(item[2] for item in placed) + RING_GAP
    top = row_top + 0.6
    DRAW.ring(left, floor + RING, right, top, "ntap" if kind == "pmos" else "ptap")
    ring_x = right + RING / 2
    for nets, x0, x1, (bar_low, bar_high), rail_y, source in placed:
        if source == ring_net:
            DRAW.metal(1, left - 0.1, bar_low, right + 0.1, bar_high)
            DRAW.stack(ring_x, rail_y[source], 1, 3)
            tie = ring_x
        else:
            # Take the bar to a via stack short of the ring
            DRAW.metal(1, x0 - 0.1, bar_low, x1 + 0.6, bar_high)
            DRAW.stack(x1 + 0.4, rail_y[source], 1, 3)
            tie = x1 + 0.4
        for net, value in rail_y.items():
            stubs = [stub_x for other, stub_x, _ in nets if other == net]
            if net == source:
                stubs.append(tie)
            RAILS.append((net, value, min(stubs) - 0.2))
    return left - RING, floor, right + RING, top + RING


def jog(x, y_from, y_to):
    """Metal1 to Metal3 at (x, y_from), with a Metal2 run to y_to."""
    DRAW.square(VIA[1], x, y_from, VIA_SIZE)
    DRAW.metal(1, x - 0.195, y_from - 0.195, x + 0.195, y_from + 0.195)
    low, high = sorted((y_from, y_to))
    DRAW.metal(2, x - WIRE / 2 - 0.05, low - 0.2, x + WIRE / 2 + 0.05, high + 0.2)
    DRAW.square(VIA[2], x, y_to, VIA_SIZE)


def resistors(x, floor):
    """Six unit resistors standing side by side in series; returns the ring's outer box."""
    unit = LAYOUT.pcell("rppd", w=f"{microns(UNIT['w']):g}u", l=f"{microns(UNIT['l']):g}u", b="0")
    implant = boxes(unit, PSD)
    left = min(box[0] for box in implant)
    right = max(box[2] for box in implant)
    bottom = min(box[1] for box in implant)
    height = max(box[3] for box in implant) - bottom
    pitch = right - left + RESISTOR_GAP
    heads = boxes(unit, METAL[1])
    low_head, high_head = heads[0], heads[-1]

    # Resistor i lies at origin (ox, oy), its implant from inner_x and inner_y
    inner_x = x + RING + RESISTOR_RING_GAP
    inner_y = floor + RING + RESISTOR_RING_GAP
    count = sum(1 for name in SCHEMATIC if name.startswith("xr"))
    origins = [(inner_x - left + index * pitch, inner_y - bottom) for index in range(count)]
    for ox, oy in origins:
        DRAW.place(unit, ox, oy)

    # Join neighbours at alternate ends, so both ends of the string lie at the bottom
    for index in range(count - 1):
        head = high_head if index % 2 == 0 else low_head
        (ax, ay), (bx, _) = origins[index], origins[index + 1]
        DRAW.metal(1, ax + head[0], ay + head[1], bx + head[2], ay + head[3])

    # Ends of the string to the rails below the heads
    rail_low = inner_y - RESISTOR_RING_GAP / 2 - 0.05
    ends = [(origins[0], SCHEMATIC["xr1"]["nodes"][0], rail_low + 0.55),
            (origins[-1], SCHEMATIC[f"xr{count}"]["nodes"][1], rail_low - 0.1)]
    for (ox, oy), net, rail in ends:
        head_x = ox + (low_head[0] + low_head[2]) / 2
        head_y = oy + (low_head[1] + low_head[3]) / 2
        jog(head_x, head_y, rail)
        RAILS.append((net, rail, head_x - 0.2))

    # Ring, tied to a vss rail on its right side
    outer = (x, floor, inner_x + (count - 1) * pitch + (right - left) + RESISTOR_RING_GAP + RING,
             inner_y + height + RESISTOR_RING_GAP + RING)
    DRAW.ring(x + RING, floor + RING, outer[2] - RING, outer[3] - RING, "ptap")
    ring_x = outer[2] - RING / 2
    vss_y = (floor + outer[3]) / 2
    DRAW.stack(ring_x, vss_y, 1, 3)
    RAILS.append(("vss", vss_y, ring_x - 0.2))
    return outer


def main():
    print("layout: reading sizes from cells/replica.spice", flush=True)

    # Unit resistors, in the column's lower part
    resistor_box = resistors(0.0, 0.0)
    print(f"layout: resistor block {resistor_box[2] - resistor_box[0]:.1f} um wide, "
          f"{resistor_box[3] - resistor_box[1]:.1f} um tall", flush=True)

    # Switches and the inverter's NMOS in one row, the gate logic in a second
    # The comparator's input switches take a row of their own, whose source bar is sense.
    nmos = [switch("xdischarge"), switch("xinvertern")] + [switch(f"xswitch{bit}") for bit in range(4)]
    logic = [switch(name) for name in ("xsamplegaten1", "xsamplegaten2", "xholdgaten")]
    sense = [switch("xsamplen"), switch("xholdswitch")]
    nmos_box = module(0.0, resistor_box[3] + 1.0, [(nmos, "vss"), (logic, "vss"), (sense, "sense")], "nmos")

    # Integrate PMOS, from vref, the gate logic's PMOS and the sample switch's PMOS, one well
    # The integrate switch needs no dummies; its fingers start and end on vref.
    width, length, count = device("xintegrate")
    drain, gate, source, _ = SCHEMATIC["xintegrate"]["nodes"]
    strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
    integrate = segment("pmos", width, length, [gate] * count, strips)
    supplied = [switch(name, "pmos") for name in ("xinverterp", "xholdgatep", "xsamplegatep1")]
    pmos_box = module(0.0, nmos_box[3] + WELL_TO_PTAP, [(supplied, "vdd"),
                                                        ([switch("xsamplegatep2", "pmos")], "sample_series"),
                                                        ([switch("xsamplep", "pmos")], "sense"),
                                                        ([integrate], source)], "pmos")
    column_right = max(resistor_box[2], nmos_box[2], pmos_box[2])
    print(f"layout: device column {column_right:.1f} um wide, {pmos_box[3]:.1f} um tall", flush=True)

    # Spine channel
    spines = ["vdd", "vref", "top", "integraten", "integrate", "dis", "sample_series", "sample", "hold", "vth",
              "sense", "t0", "t1", "t2", "t3", "vc", "vss"]
    channel = column_right + 1.5
    spine_x = {net: channel + index * SPINE_PITCH for index, net in enumerate(spines)}

    # Integrating bank
    fixed = [name for name in SCHEMATIC if name.startswith("xfixed")]
    bits = [(f"bottom{bit}", sum(1 for name in SCHEMATIC if name.startswith(f"xbit{bit}_"))) for bit in range(4)]
    trim = ("ground", microns(SCHEMATIC["xtrim"]["w"])) if "xtrim" in SCHEMATIC else None
    for name in fixed + (["xtrim"] if trim else []):
        assert SCHEMATIC[name]["nodes"] == ["vss", "vc"], f"{name} must have its top plate on vss"
    unit = microns(SCHEMATIC[fixed[0]]["w"])

    # Take bank_c13's columns, so that every bit takes the slots of the filter's bits
    # The replica's fixed part is smaller, and its spare slots become corner dummies.
    bank_units = sum(1 for found in BANK.values() if found["model"] == "cap_cmim")
    columns = choose_columns(bank_units, microns(BANK["xfixed1"]["w"]))
    # Draw no vss shield between buses: an off bit's bus capacitance to vss lands on vc in
    # series with the bit's units, while coupling from bus to bus matters little here.
    # Keep the dummy buses EDGE_SPACE from the vc plate strips, whose coupling to them does
    # not scale with the units.
    array = CapacitorArray(LAYOUT, unit, [("ground", len(fixed))] + bits, "vc", trim=trim,
                           dummy="vss", columns=columns, shield=False, edge_space=EDGE_SPACE)
    # Leftmost trunk one micron past the vss spine
    trunk_reach = 1.5 + (len(array.order) - 1) * 1.0 + 0.25
    array_x = spine_x["vss"] + SPINE / 2 + 1.0 + trunk_reach
    array_y = 5.0
    array.draw(array_x, array_y)
    trim_text = f"a {trim[1]:g} um trim" if trim else "no trim"
    print(f"layout: bank of {len(fixed)} fixed units, {trim_text} and {sum(c for _, c in bits)} bit units",
          flush=True)
    trunk_x = {net: value[0] for net, value in array.trunks.items()}

    # vc from the bottom plates down to the resistor string's rail
    vc_rail = [y for net, y, _ in RAILS if net == "vc"][0]
    exit_x, exit_y = array.plate_exit
    DRAW.metal(4, exit_x - 0.5, vc_rail - 0.3, exit_x + 0.5, exit_y + 0.5)
    DRAW.cut(3, exit_x, vc_rail)

    # Fixed part and dummies to vss, along a rail of their own
    ground_y = array_y + 30.0
    for net in ("ground", "vss"):
        low, high = array.trunks[net][1:]
        if not low <= ground_y <= high:
            raise SystemExit(f"replica.py: the {net} trunk misses the vss rail at {ground_y}")
        DRAW.cut(3, trunk_x[net], ground_y)
    DRAW.metal(3, spine_x["vss"] - 0.25, ground_y - RAIL / 2, trunk_x["vss"] + 0.25, ground_y + RAIL / 2)
    DRAW.cut(3, spine_x["vss"], ground_y)

    # Rails to the spines, or to the bit trunks, which the rails reach on Metal4
    ends = {net: [] for net in spines}
    for net, y, start in RAILS:
        target = spine_x.get(net, trunk_x.get(net))
        if target is None:
            raise SystemExit(f"replica.py: no spine or trunk for {net}")
        end = target + 0.25
        if net == "vc" and y == vc_rail:
            end = exit_x + 0.25
        half = RAIL / 2 if abs(end - start) > 1.2 else VIA_SIZE / 2 + 0.1
        DRAW.metal(3, start, y - half, end, y + half)
        DRAW.cut(3, target, y)
        if net in spine_x:
            ends[net].append(y)
        else:
            low, high = array.trunks[net][1:]
            DRAW.metal(4, target - 0.25, min(y - 0.3, low), target + 0.25, max(y + 0.3, high))
    ends["vss"].append(ground_y)

    # Bit 3's trim above the device column
    # It adds to bit 3 what its bus and switch node take from vc while the bit is off.
    if "xbit3trim" in SCHEMATIC:
        plus, minus = SCHEMATIC["xbit3trim"]["nodes"]
        side = microns(SCHEMATIC["xbit3trim"]["w"])
        cell = LAYOUT.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        plate = boxes(cell, METAL[5])[0]
        top_plate = boxes(cell, METAL[6])[0]
        origin_x, origin_y = 2.0 - plate[0], pmos_box[3] + 4.0 - plate[1]
        DRAW.place(cell, origin_x, origin_y)

        # Bottom plate to the vc spine, by a Metal5 tab and a Metal4 run
        plate_right = origin_x + plate[2]
        vc_y = origin_y + plate[1] + 1.0
        DRAW.metal(5, plate_right - 0.01, vc_y - 0.5, plate_right + 1.5, vc_y + 0.5)
        DRAW.cut(4, plate_right + 1.0, vc_y)
        DRAW.metal(4, plate_right + 0.75, vc_y - 0.25, spine_x[minus], vc_y + 0.25)
        ends[minus].append(vc_y)

        # Top plate to a TopVia1 clear of the bottom plate, then to bit 3's trunk
        centre_x = origin_x + (top_plate[0] + top_plate[2]) / 2
        via_y = origin_y + plate[3] + 1.5
        DRAW.metal(6, centre_x - TOPMETAL_WIDTH / 2, origin_y + top_plate[1], centre_x + TOPMETAL_WIDTH / 2, via_y)
        DRAW.cut(5, centre_x, via_y)
        DRAW.cut(4, centre_x, via_y)
        trunk, _, high = array.trunks[plus]
        DRAW.metal(4, centre_x, via_y - 0.25, trunk + 0.25, via_y + 0.25)
        DRAW.metal(4, trunk - 0.25, high - 0.5, trunk + 0.25, via_y + 0.25)
        print(f"layout: bit 3 trim of {side:g} um above the device column", flush=True)
    for net in spines:
        ys = ends[net]
        DRAW.metal(4, spine_x[net] - SPINE / 2, min(ys) - 0.3, spine_x[net] + SPINE / 2, max(ys) + 0.3)

    # Port labels on the spines
    for net in SCHEMATIC_PORTS:
        DRAW.label(net, 4, spine_x[net], max(ends[net]))
    LAYOUT.write()


if __name__ == "__main__":
    main()
