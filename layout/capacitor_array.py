# MIM unit-cell array
#
# A common-centroid array of one cmim unit cell with a ring of dummy units, shared by
# the filter banks and the replica. Rows pair up over a gap of Metal5 buses. Each unit's
# top plate (TopMetal1, the device's first node) reaches its bus through a TopMetal1 tab
# and one TopVia1, and every bus runs to a Metal4 trunk left of the array. A dummy bus
# lies between two buses, so that a node couples to the dummy net and not to another
# node. The bottom plates (Metal5, the second node) of the active units of a row form
# one strip, and a Metal4 line in the middle column gap joins the strips of all rows.
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import METAL, MIM, TOPMETAL_SPACE, TOPMETAL_WIDTH, VIA, boxes, snap  # noqa: E402

# Rule values in um, from the kit's layout rules
METAL5_SPACE = 0.21        # M5.b
TOPVIA_PAD = 0.62          # TopVia1 and its Metal5 enclosure, TV1.c
TAB = TOPMETAL_WIDTH       # TopMetal1 tab from a top plate to its bus
TAB_OFFSET = TOPMETAL_WIDTH  # tab centre from the unit centre, lower rows left, upper rows right
METAL5_WIDE_SPACE = 0.6    # M5.f, beside a line over 5 um wide for over 10 um
MIM_GAP = 1.8              # MIM to MIM, with the wide space between Metal5 plates
BUS = TOPVIA_PAD           # Metal5 bus width
BUS_SPACE = 0.6            # bus to bus, three times the rule, for less coupling
EDGE_BUS = METAL5_WIDE_SPACE  # Metal5 plate edge to the dummy bus beside it
TRUNK = 0.5                # Metal4 trunk width
TRUNK_PITCH = 1.0
TRUNK_GAP = 1.5            # array's left edge to its first trunk
PLATE_LINE = 1.0           # Metal4 line that joins the bottom-plate strips
PLATE_EXIT = 2.0           # that line's reach below the array


def arrange(groups, rows, columns, trim=None, dummy="vss"):
    """Return the inner grid as rows of top-plate nets, bottom row first.

    groups is a list of (net, count) of unit cells. Each group takes slots in pairs that
    mirror about the array's centre, the smallest groups nearest the centre. An odd
    group and the trim take single slots, paired with each other where they can be.
    Spare slots become dummies at the corners. The trim's slot reads "trim:NET"."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def distance(slot):
        row, column = slot
        return ((row - centre[0]) ** 2 + (column - centre[1]) ** 2,
                math.atan2(row - centre[0], column - centre[1]) % math.pi)

    slots = sorted(((row, column) for row in range(rows) for column in range(columns)), key=distance)
    pairs, middle = [], None
    seen = set()
    for slot in slots:
        if slot in seen:
            continue
        mirror = (rows - 1 - slot[0], columns - 1 - slot[1])
        seen |= {slot, mirror}
        if mirror == slot:
            middle = slot
        else:
            pairs.append((slot, mirror))

    items = [(net, count) for net, count in groups]
    if trim is not None:
        items.append(("trim:" + trim[0], 1))
    spare = rows * columns - sum(count for _, count in items)
    if spare < 0:
        raise SystemExit(f"capacitor_array: {rows} by {columns} holds fewer than {rows * columns - spare} units")
    grid = {}

    # Spares first, from the far end
    half = None
    for _ in range(spare // 2):
        for slot in pairs.pop():
            grid[slot] = dummy
    if spare % 2:
        first, second = pairs.pop()
        grid[first] = dummy
        half = second

    # Smallest groups nearest the centre
    items.sort(key=lambda item: (item[1], item[0].startswith("trim:")))
    odd = [item for item in items if item[1] % 2]
    if half is not None:
        largest = max(odd, key=lambda item: item[1])
        grid[half] = largest[0]
        odd.remove(largest)
        items = [(net, count - 1) if (net, count) == largest else (net, count) for net, count in items]
    pending = None
    for net, count in items:
        for _ in range(count // 2):
            for slot in pairs.pop(0):
                grid[slot] = net
        if count % 2:
            if middle is not None:
                grid[middle], middle = net, None
            elif pending is not None:
                grid[pending], pending = net, None
            else:
                first, pending = pairs.pop(0)
                grid[first] = net
    if pending is not None or middle is not None:
        left = pending if pending is not None else middle
        grid[left] = dummy
    return [[grid.get((row, column), dummy) for column in range(columns)] for row in range(rows)]


def choose_columns(units, side, limit=None):
    """Inner columns that keep the array near square with the fewest spare slots."""
    best = None
    for columns in range(2, units + 1):
        rows = math.ceil(units / columns)
        if limit and columns > limit:
            break
        spare = rows * columns - units

        # Rows with their ring pair up over the bus gaps, so an even ring count wastes nothing
        ring_rows = rows + 2
        height = ring_rows * (side + MIM_GAP) + (ring_rows + 1) // 2 * 4.0
        width = (columns + 2) * (side + MIM_GAP)
        score = (spare > columns // 2, abs(math.log(width / height)), spare)
        if best is None or score < best[0]:
            best = (score, columns)
    return best[1]


class CapacitorArray:
    """One drawn array. After draw(), these hold what a floorplan connects to:

    box        (x0, y0, x1, y1) of the array and its trunks
    trunks     {net: (x, y0, y1)} Metal4 trunks left of the array, one per top-plate net
    plate_exit (x, y) the bottom of the Metal4 line of the bottom-plate net, below the array
    grid       rows of top-plate nets with the dummy ring, bottom row first"""

    def __init__(self, layout, side, groups, plate, trim=None, dummy="vss", columns=None, order=None,
                 shield=True, edge_space=EDGE_BUS):
        """Size an array of square cmim units of side um.

        groups   [(net, count)] top-plate net and unit count of each group
        plate    bottom-plate net of every active unit, for the caller's label at plate_exit
        trim     (net, side) of one smaller cmim in a slot, or None
        dummy    net of both plates of the dummy units
        columns  inner columns, chosen near square when None
        order    top-plate nets from the array outward on the trunks, default dummy first
        shield   a dummy bus between two buses, at the price of capacitance from each node to dummy
        edge_space  Metal5 plate edge to the dummy bus beside it, wider to keep the plate net off dummy"""
        self.layout = layout
        self.side = side
        self.plate = plate
        self.dummy = dummy
        self.trim = trim
        self.shield = shield
        self.edge_space = edge_space
        units = sum(count for _, count in groups) + (1 if trim else 0)
        columns = columns or choose_columns(units, side)
        rows = math.ceil(units / columns)
        inner = arrange(groups, rows, columns, trim, dummy)
        ring = [dummy] * (columns + 2)
        self.grid = [ring] + [[dummy] + row + [dummy] for row in inner] + [ring]
        nets = [net for net, _ in groups] + ([trim[0]] if trim and trim[0] not in dict(groups) else [])
        self.order = order or [dummy] + nets
        self.unit = layout.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        self.trim_cell = layout.pcell("cmim", w=f"{trim[1]:g}u", l=f"{trim[1]:g}u") if trim else None

        # Unit geometry from the PCell
        self.mim = boxes(self.unit, MIM)[0]
        self.plate_box = boxes(self.unit, METAL[5])[0]
        top_plate = boxes(self.unit, METAL[6])[0]
        inset = snap(top_plate[0] - self.mim[0])
        margin = snap(self.mim[0] - self.plate_box[0])

        # Keep top plates of different nets a TopMetal1 space apart, tabs with a 10 nm spare for their snapped centres
        gap = max(MIM_GAP, snap(TOPMETAL_SPACE - 2 * inset + 0.005))
        half = (top_plate[2] - top_plate[0]) / 2
        pitch = max(side + gap, half + TAB_OFFSET + TAB / 2 + TOPMETAL_SPACE,
                    2 * TAB_OFFSET + TAB + TOPMETAL_SPACE + 0.01)
        self.pitch = snap(math.ceil(pitch / 0.01) * 0.01)
        self.plate_height = snap(side + 2 * margin)
        self.plain_gap = snap(gap - 2 * margin)

        # First bus a TopMetal1 space from the far row's top plates, and a wide Metal5
        # space from the edge's dummy bus, which joins the wide dummy plates
        self.reach = margin + inset
        self.first_bus = snap(math.ceil((TAB / 2 + TOPMETAL_SPACE + 0.01 - self.reach) / 0.005) * 0.005)
        self.first_bus = max(self.first_bus, snap(edge_space + BUS + METAL5_WIDE_SPACE + BUS / 2))
        if self.trim_cell is not None:
            trim_plate = boxes(self.trim_cell, METAL[6])[0]
            if (trim_plate[2] - trim_plate[0]) / 2 < TAB_OFFSET - TAB / 2 + 0.3:
                raise SystemExit("capacitor_array: the trim's top plate is too small for its tab")
        print(f"capacitor_array: {len(self.grid)} rows by {columns + 2} columns of {side:g} um units, "
              f"pitch {self.pitch:g} um", flush=True)

    def bus_nets(self, lower, upper):
        """Active top-plate nets of the two rows that share a bus gap, in trunk order."""
        found = set()
        for row in (lower, upper):
            if row is None:
                continue
            for net in self.grid[row]:
                found.add(net[5:] if net.startswith("trim:") else net)
        found.discard(self.dummy)
        return [net for net in self.order if net in found]

    def draw(self, x, y):
        """Draw the array with its lower left plate corner at (x, y) and the trunks to its left."""
        draw = self.layout.draw
        rows, columns = len(self.grid), len(self.grid[0])
        # Use this array's edge space for the rule value below
        EDGE_BUS = self.edge_space  # noqa: N806
        buses = []                      # bus gaps, upward
        rows_y = []

        # Rows and gaps, upward
        cursor = y
        for row in range(rows):
            rows_y.append(cursor)
            cursor += self.plate_height
            if row % 2 == 0:
                nets = self.bus_nets(row, row + 1 if row + 1 < rows else None)
                gap_bottom = cursor
                if nets:
                    # A dummy bus between two buses keeps an off bit's node from coupling
                    # to the virtual ground and to the other nodes.
                    if self.shield:
                        shielded = [nets[0]]
                        for index, net in enumerate(nets[1:]):
                            shielded += [("shield", index), net]
                        nets = shielded
                    centres = [self.first_bus + index * (BUS + BUS_SPACE) for index in range(len(nets))]
                    gap = centres[-1] + self.first_bus
                else:
                    centres = []
                    gap = 2 * (EDGE_BUS + BUS) + METAL5_SPACE
                gap = snap(max(gap, 2 * self.first_bus, 2 * (EDGE_BUS + BUS) + METAL5_SPACE))
                buses.append({"lower": row, "upper": row + 1 if row + 1 < rows else None,
                              "bottom": gap_bottom, "top": gap_bottom + gap,
                              "nets": dict(zip(nets, [snap(gap_bottom + centre) for centre in centres]))})
                cursor += gap
            elif row + 1 < rows:
                cursor += self.plain_gap
        top = cursor
        right = x + columns * self.pitch - (self.pitch - (self.plate_box[2] - self.plate_box[0]))
        self.rows_y = rows_y

        def slot_centre(row, column):
            return (snap(x + column * self.pitch + (self.plate_box[2] - self.plate_box[0]) / 2),
                    snap(rows_y[row] + self.plate_height / 2))

        # Units and bottom-plate strips
        plate_width = self.plate_box[2] - self.plate_box[0]
        strips = []
        for row in range(rows):
            active = [column for column, net in enumerate(self.grid[row]) if net != self.dummy]
            for column, net in enumerate(self.grid[row]):
                cell = self.unit
                if net.startswith("trim:"):
                    cell = self.trim_cell
                # Place a unit on the strip's grid, and centre the trim in its slot
                mim = boxes(cell, MIM)[0]
                shift = (self.mim[2] - mim[2]) / 2
                draw.place(cell, x + column * self.pitch + self.mim[0] - self.plate_box[0] + shift,
                           rows_y[row] + self.mim[1] - self.plate_box[1] + shift)
            if active:
                if active != list(range(active[0], active[-1] + 1)):
                    raise SystemExit(f"capacitor_array: row {row} has a dummy between active units")
                x0 = x + active[0] * self.pitch
                x1 = x + active[-1] * self.pitch + plate_width
                draw.metal(5, x0, rows_y[row], x1, rows_y[row] + self.plate_height)
                strips.append((row, x0, x1))

        # Top-plate tabs and buses
        for gap in buses:
            edges = {}
            for row, upward in ((gap["lower"], True), (gap["upper"], False)):
                if row is None:
                    continue
                edge_y = snap(gap["bottom"] + EDGE_BUS + BUS / 2 if upward else gap["top"] - EDGE_BUS - BUS / 2)
                for column, net in enumerate(self.grid[row]):
                    centre_x, centre_y = slot_centre(row, column)
                    cell = self.trim_cell if net.startswith("trim:") else self.unit
                    net = net[5:] if net.startswith("trim:") else net
                    plate = boxes(cell, METAL[6])[0]
                    plate_half = (plate[3] - plate[1]) / 2
                    tab_x = snap(centre_x - TAB_OFFSET if upward else centre_x + TAB_OFFSET)
                    if net == self.dummy:
                        bus_y = edge_y
                        edges.setdefault(upward, []).append(tab_x)

                        # Join the dummy's bottom plate to its bus
                        plate_left = centre_x - plate_width / 2
                        if upward:
                            draw.metal(5, plate_left, gap["bottom"] - 0.01, plate_left + plate_width, edge_y)
                        else:
                            draw.metal(5, plate_left, edge_y, plate_left + plate_width, gap["top"] + 0.01)
                    else:
                        bus_y = gap["nets"][net]
                    # Run the tab across the whole plate, so that a small plate and its tab leave no waist
                    if upward:
                        draw.metal(6, tab_x - TAB / 2, centre_y - plate_half, tab_x + TAB / 2, bus_y + TAB / 2)
                    else:
                        draw.metal(6, tab_x - TAB / 2, bus_y - TAB / 2, tab_x + TAB / 2, centre_y + plate_half)
                    draw.cut(5, tab_x, bus_y)
                    gap.setdefault("reach", {}).setdefault(net, []).append(tab_x)
            for upward, _ in edges.items():
                edge_y = snap(gap["bottom"] + EDGE_BUS + BUS / 2 if upward else gap["top"] - EDGE_BUS - BUS / 2)
                gap["nets"].setdefault(("edge", upward), edge_y)

        # Trunks left of the array
        trunk_x = {net: snap(x - TRUNK_GAP - index * TRUNK_PITCH) for index, net in enumerate(self.order)}
        landings = {net: [] for net in self.order}
        for gap in buses:
            for key, bus_y in gap["nets"].items():
                net = self.dummy if isinstance(key, tuple) else key
                if isinstance(key, tuple) and key[0] == "edge":
                    reach = right
                elif isinstance(key, tuple):
                    # Reach as far as the buses on either side
                    keys = list(gap["nets"])
                    index = keys.index(key)
                    reach = max(max(gap["reach"][keys[index - 1]]), max(gap["reach"][keys[index + 1]])) + BUS / 2
                else:
                    reach = max(gap["reach"][net]) + BUS / 2
                start = trunk_x[net] - TRUNK / 2
                draw.metal(5, start, bus_y - BUS / 2, reach, bus_y + BUS / 2)
                draw.cut(4, trunk_x[net], bus_y)
                landings[net].append(bus_y)
        self.trunks = {}
        for net, found in landings.items():
            if not found:
                continue
            low, high = min(found) - 0.5, max(found) + 0.5
            draw.metal(4, trunk_x[net] - TRUNK / 2, low, trunk_x[net] + TRUNK / 2, high)
            self.trunks[net] = (trunk_x[net], low, high)

        # Bottom-plate strips joined down the middle column gap
        middle = (columns // 2) - 1
        line_x = x + middle * self.pitch + plate_width + (self.pitch - plate_width) / 2
        for row, x0, x1 in strips:
            if not x0 < line_x < x1:
                raise SystemExit(f"capacitor_array: row {row}'s strip misses the middle column gap")
            for offset in (-0.25, 0.25):
                for step in range(int((self.plate_height - 2.0) / 1.0)):
                    draw.square(VIA[4], line_x + offset, rows_y[row] + 1.0 + step * 1.0 + 0.5, 0.19)
        highest = max(rows_y[row] + self.plate_height for row, _, _ in strips)
        exit_y = y - PLATE_EXIT
        draw.metal(4, line_x - PLATE_LINE / 2, exit_y, line_x + PLATE_LINE / 2, highest - 0.5)
        self.plate_exit = (snap(line_x), snap(exit_y))
        left = min(x for x, _, _ in self.trunks.values()) - TRUNK / 2
        self.box = (left, exit_y, right, top)
        return self
