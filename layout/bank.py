# Capacitor bank layout
#
# One script for the filter's 4-bit cap_cmim banks: `python3 layout/bank.py bank_c13`
# draws build/gds/bank_c13.gds with every size read from cells/bank_c13.spice.
#
# Plate order. The kit's cmim draws its bottom plate on Metal5 (MINUS, the second node)
# and its top plate on TopMetal1 through TopVia1 (PLUS, the first node). Every bottom
# plate faces the bank's top port, the op-amp output, and every top plate the virtual
# ground side: the fixed units and the trim straight to bottom, each bit's units to its
# switch node. The bottom plate's large capacitance to the substrate then loads the
# op-amp output, which the op-amp drives and which does not change the integrator's
# capacitance. On the virtual ground it would add to the integrating node and move
# the cutoff.
import os
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from capacitor_array import CapacitorArray  # noqa: E402
from drawing import (ACTIV, CONT, GATPOLY, METAL, PSD, RAIL, RAIL_PITCH, RESISTOR_GAP,  # noqa: E402
                     RESISTOR_RING_GAP, RING, RING_GAP, SPINE, STUB, VIA, VIA_SIZE, WIRE, Layout, boxes,
                     microns, read_ports, read_subcircuit, segment, snap, transistor_row)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BITS = 4
BLOCK_GAP = 3.0            # between the ring of one device block and the next
CHANNEL_GAP = 1.5          # device blocks to the first gate spine
SPINE_PITCH = 1.0
KEEPER_PITCH = 1.6         # keeper rows, gate contact above each channel


def sizes(cell):
    """Read the bank's devices: unit side, groups, trim, switches, keepers and gate resistors."""
    path = os.path.join(ROOT, "cells", f"{cell}.spice")
    devices = read_subcircuit(path, cell)
    ports = read_ports(path, cell)
    capacitors = {name: device for name, device in devices.items() if device["model"] == "cap_cmim"}
    for name, device in capacitors.items():
        if device["w"] != device["l"]:
            raise SystemExit(f"bank.py: {name} is not square")
        if device["nodes"][1] != "top":
            raise SystemExit(f"bank.py: {name} has its bottom plate off the top port")
    side = Counter(device["w"] for device in capacitors.values()).most_common(1)[0][0]
    groups = Counter(device["nodes"][0] for device in capacitors.values() if device["w"] == side)
    trims = [device for device in capacitors.values() if device["w"] != side]
    if len(trims) > 1:
        raise SystemExit("bank.py: more than one trim capacitor")
    trim = (trims[0]["nodes"][0], microns(trims[0]["w"])) if trims else None
    bits = []
    for bit in range(BITS):
        switch, keeper, gate = devices[f"xswitch{bit}"], devices[f"xkeeper{bit}"], devices[f"xgate{bit}"]
        assert switch["nodes"] == [f"node{bit}", f"gate{bit}", "bottom", "vss"], switch["nodes"]
        assert keeper["nodes"] == [f"node{bit}", f"gate{bit}", "bottom", "bottom"], keeper["nodes"]
        assert gate["nodes"] == [f"b{bit}", f"gate{bit}", "vss"], gate["nodes"]
        bits.append({"switch": switch, "keeper": keeper, "gate": gate})
    order = ["bottom"] + [f"node{bit}" for bit in range(BITS)]
    return ports, microns(side), [(net, groups[net]) for net in order if groups[net]], trim, bits


class Bank:
    def __init__(self, cell):
        self.cell = cell
        self.layout = Layout(cell)
        self.draw = self.layout.draw
        self.rails = []        # (net, y, x_start) on Metal3, run right to the net's spine

    def stub(self, x, y, rail):
        """Metal2 from a via landing at y to a Metal3 rail, and the via to the rail."""
        low, high = min(y, rail - 0.15), max(y + 0.3, rail + 0.15)
        if high - low < STUB:
            low, high = (low, low + STUB) if rail < y + 0.15 else (high - STUB, high)
        self.draw.metal(2, x - WIRE / 2, low, x + WIRE / 2, high)
        self.draw.square(VIA[2], x, rail, VIA_SIZE)

    # Switches

    def switches(self, x_right, floor, bits):
        """The bits' NMOS switches in one row inside a ptap ring, right edge at x_right."""
        segments = []
        for bit, devices in enumerate(bits):
            switch = devices["switch"]
            count = int(switch.get("ng", "1"))
            width, length = microns(switch["w"]) / count, microns(switch["l"])

            # Shared drains, the sources at the ends toward the virtual ground
            strips = ["bottom" if index % 2 == 0 else f"node{bit}" for index in range(count + 1)]
            self.layout.pcell("nmos", w=f"{snap(width * count):g}u", l=f"{length:g}u", ng=str(count))
            segments.append(segment(self.layout, "nmos", width, length, [f"gate{bit}"] * count, strips))

        # Measure the row at x = 0, then place it
        y = floor + RING + 0.6 + 0.9
        widths = []
        for item in segments:
            activ = boxes(item["cell"], ACTIV)
            widths.append(max(box[2] for box in activ) - min(box[0] for box in activ))
        span = sum(widths) + 1.2 * (len(widths) - 1)
        x = x_right - RING - RING_GAP - span
        nets, (x0, y0, x1, y1), bar_bottom = transistor_row(self.layout, x, y, segments, "bottom")

        # Rails over the row
        order = [f"node{bit}" for bit in range(BITS)] + [f"gate{bit}" for bit in range(BITS)]
        rail_y = {net: y0 + 0.3 + index * RAIL_PITCH for index, net in enumerate(order)}
        for net, stub_x, stub_y in nets:
            self.stub(stub_x, stub_y, rail_y[net])
        for net, value in rail_y.items():
            start = min(stub_x for other, stub_x, _ in nets if other == net) - 0.2
            self.rails.append((net, value, start))
        row_top = max(y1 + 0.6, max(rail_y.values()) + RAIL / 2)

        # Source bar below the row, to the bottom rail through stacks at every source strip
        bar_low, bar_high = y0 + bar_bottom, y0 - 0.3
        self.draw.metal(1, x0 - 0.3, bar_low, x1 + 0.3, bar_high)
        bar_y = (bar_low + bar_high) / 2
        sources = sorted({snap(box[0] + 0.08) for box in boxes(self.layout.top, METAL[1])
                          if abs(box[1] - bar_low) < 0.01 and box[2] - box[0] < 0.2})
        placed = []
        for source_x in sources:
            if not placed or source_x - placed[-1] > 0.8:
                self.draw.stack(source_x, bar_y, 1, 3)
                placed.append(source_x)
        self.draw.metal(3, placed[0] - 0.3, bar_y - RAIL / 2, x1, bar_y + RAIL / 2)
        self.rails.append(("bottom", bar_y, x1 - 0.2))

        # Ring, tied to vss on its bottom side
        left, right = x0 - RING_GAP, x1 + RING_GAP
        self.draw.ring(left, floor + RING, right, row_top + 0.6, "ptap")
        ring_y = floor + RING / 2
        self.draw.stack(right - 1.0, ring_y, 1, 3)
        self.rails.append(("vss", ring_y, right - 1.2))
        print(f"bank: switch row {right - left + 2 * RING:.1f} um wide, {row_top + 0.6 + RING - floor:.1f} um tall",
              flush=True)
        return row_top + 0.6 + RING

    # Keepers

    def keepers(self, x_right, floor, bits):
        """The keepers stacked in one NWell with an ntap ring on bottom, right edge at x_right."""
        draw = self.draw
        cells = []
        for devices in bits:
            keeper = devices["keeper"]
            cells.append(self.layout.pcell("pmos", w=f"{microns(keeper['w']):g}u",
                                  l=f"{microns(keeper['l']):g}u", ng=keeper.get("ng", "1")))
        activ = boxes(cells[0], ACTIV)
        length = max(box[2] for box in activ) - min(box[0] for box in activ)
        poly = boxes(cells[0], GATPOLY)[0]
        pads = sorted(boxes(cells[0], METAL[1]))
        x = x_right - RING - RING_GAP - length - 0.5
        y = floor + RING + RING_GAP + 0.8
        source_x = x + (pads[0][0] + pads[0][2]) / 2
        bottom_y = y - 0.6
        for bit, cell in enumerate(cells):
            row_y = y + bit * KEEPER_PITCH
            draw.place(cell, x, row_y)
            pad_y = row_y + (pads[0][1] + pads[0][3]) / 2

            # Source and drain pads, with room for Via1
            for pad in pads:
                centre = x + (pad[0] + pad[2]) / 2
                draw.metal(1, centre - 0.17, pad_y - 0.15, centre + 0.17, pad_y + 0.15)
            draw.square(VIA[1], source_x, pad_y, VIA_SIZE)

            # Drain straight up to its node rail
            drain_x = x + (pads[-1][0] + pads[-1][2]) / 2
            draw.stack(drain_x, pad_y, 1, 3)
            draw.metal(3, drain_x - 0.3, pad_y - RAIL / 2, drain_x + 0.3, pad_y + RAIL / 2)
            self.rails.append((f"node{bit}", pad_y, drain_x - 0.2))

            # Gate contact above the channel, up to its gate rail
            gate_x = snap(x + (poly[0] + poly[2]) / 2)
            contact_y = snap(row_y + poly[3] + 0.35)
            draw.box(GATPOLY, gate_x - 0.25, row_y + poly[3] - 0.01, gate_x + 0.25, contact_y + 0.2)
            draw.square(CONT, gate_x, contact_y, 0.16)
            draw.metal(1, gate_x - 0.2, contact_y - 0.15, gate_x + 0.2, contact_y + 0.15)
            draw.stack(gate_x, contact_y, 1, 3)
            draw.metal(3, gate_x - 0.3, contact_y - RAIL / 2, gate_x + 0.3, contact_y + RAIL / 2)
            self.rails.append((f"gate{bit}", contact_y, gate_x - 0.2))
        top_y = y + (len(cells) - 1) * KEEPER_PITCH + 1.2

        # Sources joined on Metal2, down to the bottom rail and the well's ring
        ring_bottom = floor + RING / 2
        draw.metal(2, source_x - WIRE / 2, ring_bottom - 0.15, source_x + WIRE / 2,
                   y + (len(cells) - 1) * KEEPER_PITCH + 0.3)
        draw.square(VIA[1], source_x, ring_bottom, VIA_SIZE)
        draw.stack(source_x, bottom_y, 2, 3)
        self.rails.append(("bottom", bottom_y, source_x - 0.2))

        left = x - 0.5 - RING_GAP
        right = x + length + 0.5 + RING_GAP
        draw.ring(left, floor + RING, right, top_y + RING_GAP, "ntap")
        print(f"bank: keepers {right - left + 2 * RING:.1f} um wide, {top_y + RING_GAP + RING - floor:.1f} um tall",
              flush=True)
        return top_y + RING_GAP + RING + 0.4

    # Gate resistors

    def resistors(self, x_right, floor, bits):
        """The gate resistors side by side in a ptap ring, right edge at x_right."""
        draw = self.draw
        cells = []
        for devices in bits:
            gate = devices["gate"]
            cells.append(self.layout.pcell("rppd", w=f"{microns(gate['w']):g}u", l=f"{microns(gate['l']):g}u",
                                  b="0"))
        implant = boxes(cells[0], PSD)
        x0 = min(box[0] for box in implant)
        x1 = max(box[2] for box in implant)
        y0 = min(box[1] for box in implant)
        y1 = max(box[3] for box in implant)
        heads = sorted(boxes(cells[0], METAL[1]), key=lambda box: box[1])
        width = x1 - x0
        span = len(cells) * width + (len(cells) - 1) * RESISTOR_GAP
        left = x_right - RING - RESISTOR_RING_GAP - span
        origin_y = floor + RING + RESISTOR_RING_GAP - y0
        top = origin_y + y1 + RESISTOR_RING_GAP
        rail_base = top + RING + 1.0
        ports = []
        for bit, cell in enumerate(cells):
            origin_x = left + bit * (width + RESISTOR_GAP) - x0
            draw.place(cell, origin_x, origin_y)
            low, high = heads[0], heads[-1]
            centre = origin_x + (low[0] + low[2]) / 2

            # High head to its gate rail above the ring
            head_y = origin_y + (high[1] + high[3]) / 2
            draw.square(VIA[1], centre, head_y, VIA_SIZE)
            rail = rail_base + bit * RAIL_PITCH
            draw.metal(2, centre - WIRE / 2, head_y - 0.15, centre + WIRE / 2, rail + 0.15)
            draw.square(VIA[2], centre, rail, VIA_SIZE)
            self.rails.append((f"gate{bit}", rail, centre - 0.2))

            # Low head down past the ring, where the port is labelled
            head_y = origin_y + (low[1] + low[3]) / 2
            draw.square(VIA[1], centre, head_y, VIA_SIZE)
            draw.metal(2, centre - WIRE / 2, floor - 1.5, centre + WIRE / 2, head_y + 0.15)
            ports.append((f"b{bit}", centre, floor - 1.2))
        draw.ring(left - RESISTOR_RING_GAP, floor + RING, x_right - RING, top, "ptap")
        ring_x = x_right - RING / 2
        ring_y = top + RING / 2
        draw.stack(ring_x, ring_y, 1, 3)
        self.rails.append(("vss", ring_y, ring_x - 0.2))
        print(f"bank: gate resistors {x_right - left + RING + RESISTOR_RING_GAP:.1f} um wide", flush=True)
        return rail_base + (len(cells) - 1) * RAIL_PITCH + RAIL / 2, ports


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "bank_c13"
    print(f"bank: reading sizes from cells/{cell}.spice", flush=True)
    ports, side, groups, trim, bits = sizes(cell)
    print(f"bank: unit {side:g} um, groups {groups}, trim {trim}", flush=True)
    bank = Bank(cell)
    draw = bank.draw

    # Array, its trunks left of it toward the switches
    order = ["vss", "bottom"] + [f"node{bit}" for bit in range(BITS)]
    array = CapacitorArray(bank.layout, side, groups, "top", trim=trim, dummy="vss", order=order)
    array.draw(0.0, 0.0)
    for row in reversed(array.grid):
        print("bank:   " + " ".join(f"{net.replace('trim:', 't.'):>8}" for net in row), flush=True)

    # Gate spines left of the trunks, then the device blocks
    trunk_left = min(x for x, _, _ in array.trunks.values())
    spine_x = dict((net, x) for net, (x, _, _) in array.trunks.items())
    for bit in range(BITS):
        spine_x[f"gate{bit}"] = snap(trunk_left - SPINE_PITCH * (bit + 1))
    x_right = min(spine_x.values()) - CHANNEL_GAP

    # Device blocks, about 40 um tall together, about the array's middle
    middle = (array.box[1] + array.box[3]) / 2
    floor = middle - 20.0
    top, labels = bank.resistors(x_right, floor, bits)
    top = bank.switches(x_right, top + BLOCK_GAP, bits)
    bank.keepers(x_right, top + BLOCK_GAP, bits)

    # Rails to the spines, and the spines
    for net, y, start in bank.rails:
        end = spine_x[net] + 0.25
        draw.metal(3, start, y - RAIL / 2, end, y + RAIL / 2)
        draw.cut(3, spine_x[net], y)
    for net, x in spine_x.items():
        ys = [y for other, y, _ in bank.rails if other == net]
        if net in array.trunks:
            ys += list(array.trunks[net][1:])
        draw.metal(4, x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)

    # Port labels
    for net, x, y in labels:
        draw.label(net, 2, x, y)
    for net in ("bottom", "vss"):
        x, low, high = array.trunks[net]
        draw.label(net, 4, x, (low + high) / 2)
    draw.label("top", 4, array.plate_exit[0], array.plate_exit[1] + 0.5)
    missing = set(ports) - {net for net, _, _ in labels} - {"top", "bottom", "vss"}
    if missing:
        raise SystemExit(f"bank.py: no label for {sorted(missing)}")
    bank.layout.write()


if __name__ == "__main__":
    main()
