"""Passive area of the filter"""

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "lpf_top"
# The fifth-order section alone, and the eighth-order top level
CASCADE_TOPS = ("lpf5", "lpf8_top")
OPAMP_GDS = ROOT / "build" / "gds" / "opamp.gds"

# MIM enclosure and spacing on top of the plate area (design review R7)
MIM_OVERHEAD = 0.24
# rppd heads and spacing, as a share of the body area
RPPD_OVERHEAD = 0.5

SIZE = re.compile(r"\b(w|l)=([0-9.]+)u\b")


def read_subcircuits(paths):
    """Return each subcircuit's instance lines, by name."""
    subcircuits = {}
    for path in paths:
        name = None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                subcircuits[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                subcircuits[name].append(words)
    return subcircuits


def device_area(words):
    """Return the kind and area in um2 of a kit device line, or None."""
    sizes = dict(SIZE.findall(" ".join(words)))
    for kind in ("cap_cmim", "rppd"):
        if kind in words and "w" in sizes and "l" in sizes:
            return kind, float(sizes["w"]) * float(sizes["l"])
    return None


def add_areas(subcircuits, name, totals, counts):
    """Add the areas below one subcircuit instance into totals."""
    for words in subcircuits[name]:
        found = device_area(words)
        if found:
            kind, area = found
            totals[kind] = totals.get(kind, 0.0) + area
            continue
        child = next((word for word in reversed(words) if word in subcircuits), None)
        if child:
            counts[child] = counts.get(child, 0) + 1
            add_areas(subcircuits, child, totals, counts)


def drawn_area(path, cell):
    """Return the bounding-box area in um2 of a drawn cell."""
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run make layout")
    library = gdstk.read_gds(str(path))
    found = [top for top in library.top_level() if top.name == cell]
    if not found:
        raise ValueError(f"{path} has no top cell {cell}")
    (low_x, low_y), (high_x, high_y) = found[0].bounding_box()
    return (high_x - low_x) * (high_y - low_y)


def report(subcircuits, top):
    """Print the passive and op-amp area below one top, and return the exit status."""
    if top not in subcircuits:
        print(f"error: no subcircuit {top}", file=sys.stderr)
        return 1

    # Walk the hierarchy from the top
    totals, counts = {}, {}
    add_areas(subcircuits, top, totals, counts)
    if "cap_cmim" not in totals or "rppd" not in totals:
        print(f"error: no cap_cmim or rppd found below {top}", file=sys.stderr)
        return 1
    for child in sorted(counts):
        print(f"  {child}: {counts[child]} instances")

    # Separate the op-amps' own passives, which the op-amp core budget holds
    opamp_totals = {}
    add_areas(subcircuits, "opamp", opamp_totals, {})
    for kind in totals:
        opamp_totals[kind] = opamp_totals.get(kind, 0.0) * counts.get("opamp", 0)

    # Add the rule overheads
    areas = {}
    for label, share in (("whole filter", totals), ("op-amps", opamp_totals)):
        mim = share.get("cap_cmim", 0.0) * (1 + MIM_OVERHEAD)
        rppd = share.get("rppd", 0.0) * (1 + RPPD_OVERHEAD)
        areas[label] = mim + rppd
        print(f"{label}: cap_cmim {mim:.0f} um2 and rppd {rppd:.0f} um2 with overheads, {(mim + rppd) / 1e6:.4f} mm2")
    outside = areas["whole filter"] - areas["op-amps"]
    print(f"passive area outside the op-amps {outside / 1e6:.4f} mm2")

    # Add the drawn op-amps
    try:
        opamp = drawn_area(OPAMP_GDS, "opamp")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    opamps = opamp * counts.get("opamp", 0)
    print(f"drawn op-amp {opamp:.0f} um2, {counts.get('opamp', 0)} op-amps {opamps / 1e6:.4f} mm2")
    print(f"passives outside the op-amps and the drawn op-amps {(outside + opamps) / 1e6:.4f} mm2")
    return 0


def main():
    paths = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))
    subcircuits = read_subcircuits(paths)
    print(f"reading {len(paths)} netlists")
    status = report(subcircuits, TOP)

    # Fifth-order section and cascade
    for top in CASCADE_TOPS:
        print(f"below {top}")
        status = report(subcircuits, top) or status
    return status


if __name__ == "__main__":
    sys.exit(main())
