"""MIM array overhead from the kit rules"""

import math
import sys
from collections import Counter
from pathlib import Path

import area

ROOT = Path(__file__).resolve().parent.parent

# Kit rules, SG13G2 layout rules (um)
MIM_SPACE = 0.6            # MIM.b
METAL5_ENCLOSURE = 0.6     # MIM.c
MIM_VIA_ENCLOSURE = 0.36   # MIM.d
METAL5_SPACE_WIDE = 0.6    # M5.f, a plate wider than 10 um
METAL5_SPACE = 0.24        # M5.e, a plate wider than 0.39 um
TOPMETAL1_SPACE = 1.64     # TM1.b
TOPVIA1_SIZE = 0.42        # TV1.a
TOPVIA1_PITCH = 0.42 + 0.84  # the PCell's via spacing
TOPMETAL1_VIA_ENCLOSURE = 0.42  # TV1.d

# Share of the plate area that area.py adds (design review R7)
FLAT_OVERHEAD = area.MIM_OVERHEAD

# Cells whose capacitors stand as arrays of units
# Every footprint leaves out dummies, routing and the space to the next block.
ARRAYS = ("bank_c13", "bank_l2", "bank_c2", "replica", "threshold",
          "bank5_c1", "bank5_l2", "bank5_c3", "bank5_l4", "bank5_c5", "bank5_c2", "bank5_c4")


def topmetal_inset(side):
    """Return how far the PCell's TopMetal1 sits inside the MIM edge."""
    # Count vias as the kit's cmim PCell does
    count = math.floor((side - 2 * MIM_VIA_ENCLOSURE + 0.84) / TOPVIA1_PITCH + 1e-6)
    used = count * TOPVIA1_PITCH - 0.84 + 2 * MIM_VIA_ENCLOSURE
    offset = math.floor((side - used) / 2 / 0.005) * 0.005
    return offset + MIM_VIA_ENCLOSURE - TOPMETAL1_VIA_ENCLOSURE


def capacitors(subcircuits, name):
    """Return (side, plus, minus) of each square cap_cmim in one subcircuit."""
    found = []
    for words in subcircuits[name]:
        sizes = dict(area.SIZE.findall(" ".join(words)))
        if "cap_cmim" in words and "w" in sizes:
            found.append((float(sizes["w"]), words[1], words[2]))
    return found


def grid(count, pitch_x, pitch_y):
    """Return the columns and rows, at most 2 to 1, that give the least footprint."""
    best = None
    for columns in range(1, count + 1):
        rows = math.ceil(count / columns)
        if max(columns * pitch_x, rows * pitch_y) > 2 * min(columns * pitch_x, rows * pitch_y):
            continue
        size = columns * pitch_x * rows * pitch_y
        if best is None or size < best[0]:
            best = (size, columns, rows)
    return best[1], best[2]


def net_gap(unit):
    """Return the least MIM gap between units whose top plates are different nets."""
    return max(MIM_SPACE, TOPMETAL1_SPACE - 2 * topmetal_inset(unit))


def pcell_array(unit, slots):
    """Footprint in um2 of kit PCells side by side, each with its own Metal5 plate."""
    plate = unit + 2 * METAL5_ENCLOSURE
    space = METAL5_SPACE_WIDE if plate > 10 else METAL5_SPACE
    gap = max(2 * METAL5_ENCLOSURE + space, net_gap(unit))
    columns, rows = grid(slots, unit + gap, unit + gap)
    return (columns * (unit + gap) - gap + 2 * METAL5_ENCLOSURE) * (rows * (unit + gap) - gap + 2 * METAL5_ENCLOSURE)


def dense_array(unit, slots, top_groups, plate_groups):
    """Footprint in um2 of units on shared Metal5 plates, MIM.b apart.

    Units of one top net sit MIM.b apart. Each cut between top nets widens its gap to
    TM1.b between the TopMetal1 plates, and each cut between separate Metal5 plates to
    two enclosures and a Metal5 space; every cut is taken across the whole array.
    No TopMetal1 channel is left between units, so the top plates must leave on TopMetal2.
    """
    columns, rows = grid(slots, unit + MIM_SPACE, unit + MIM_SPACE)
    top_cut = net_gap(unit) - MIM_SPACE
    plate_cut = max(0.0, 2 * METAL5_ENCLOSURE + METAL5_SPACE_WIDE - MIM_SPACE - top_cut)
    width = columns * unit + (columns - 1) * MIM_SPACE + 2 * METAL5_ENCLOSURE
    width += (top_groups - 1) * top_cut + (plate_groups - 1) * plate_cut
    height = rows * unit + (rows - 1) * MIM_SPACE + 2 * METAL5_ENCLOSURE
    return width * height


def single(side):
    """Footprint in um2 of one PCell with half a wide Metal5 space around it."""
    return (side + 2 * METAL5_ENCLOSURE + METAL5_SPACE_WIDE) ** 2


def main():
    # Read another tree's netlists when given one
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT
    paths = sorted((root / "cells").glob("*.spice")) + sorted((root / "spice").glob("*.spice"))
    subcircuits = area.read_subcircuits(paths)
    print(f"reading {len(paths)} netlists")
    array_report(subcircuits, area.TOP)

    # Fifth-order section and cascade
    for top in area.CASCADE_TOPS:
        print(f"below {top}")
        array_report(subcircuits, top)
    return 0


def array_report(subcircuits, top):
    """Print the MIM footprints below one top."""
    totals, counts = {}, {}
    area.add_areas(subcircuits, top, totals, counts)
    counts[top] = 1

    # Sum plates and footprints, cell by cell
    print(f"{'cell':12} {'count':>5} {'unit um':>8} {'slots':>5} {'plate um2':>10} "
          f"{'flat':>6} {'pcells':>7} {'dense':>6}")
    plate_total = flat_total = pcell_total = dense_total = 0.0
    for name in sorted(counts):
        if name == "opamp" or name not in subcircuits:
            continue
        found = capacitors(subcircuits, name)
        if not found:
            continue
        instances = counts[name]
        plate = sum(side ** 2 for side, _, _ in found)
        if name in ARRAYS:
            # Take the commonest size as the unit and give every smaller one a unit slot
            unit = Counter(side for side, _, _ in found).most_common(1)[0][0]
            slots = len(found)
            top_groups = len({plus for _, plus, _ in found})
            plate_groups = len({minus for _, _, minus in found})
            pcells = pcell_array(unit, slots)
            dense = dense_array(unit, slots, top_groups, plate_groups)
            label = f"{unit:8.3f} {slots:5d}"
        else:
            pcells = dense = sum(single(side) for side, _, _ in found)
            label = f"{'single':>8} {len(found):5d}"
        print(f"{name:12} {instances:5d} {label} {plate * instances:10.0f} "
              f"{FLAT_OVERHEAD * 100:5.0f}% {(pcells / plate - 1) * 100:6.1f}% {(dense / plate - 1) * 100:5.1f}%")
        plate_total += plate * instances
        flat_total += plate * instances * (1 + FLAT_OVERHEAD)
        pcell_total += pcells * instances
        dense_total += dense * instances

    # Compare with the flat overhead
    rppd = (totals["rppd"] - subcircuit_rppd(subcircuits, counts)) * (1 + area.RPPD_OVERHEAD)
    print(f"MIM plates outside the op-amps {plate_total:.0f} um2")
    for label, mim in (("flat 24%", flat_total), ("kit PCells side by side", pcell_total),
                       ("dense arrays", dense_total)):
        print(f"{label}: MIM {mim:.0f} um2 ({(mim / plate_total - 1) * 100:.1f}% over the plates), "
              f"passives outside the op-amps {(mim + rppd) / 1e6:.4f} mm2")


def subcircuit_rppd(subcircuits, counts):
    """Return the op-amps' own rppd area in um2."""
    own = {}
    area.add_areas(subcircuits, "opamp", own, {})
    return own.get("rppd", 0.0) * counts.get("opamp", 0)


if __name__ == "__main__":
    sys.exit(main())
