"""Merge the fingers of an extracted netlist"""

# Magic extracts every finger as a device of its own, so each drawn op-amp brings about
# 300 MOS devices to a filter run, against 22 in the schematic, and a tuning run takes
# four times as long. Fingers that share all four nets, model and length are one device
# with ng fingers, as the schematic writes it: their widths and junction areas add, and
# every extracted capacitor and resistor is kept as it is.
#
# Magic also leaves the body of every rppd on a floating net of its own, which signoff holds
# with a 1e15 ohm resistor. The kit's rppd model already puts the body's capacitance to the
# substrate at both ends, so that net carries a second copy of it, joined to nothing. In a
# filter run with several drawn blocks those floating nets stalled the tuning transient
# ("timestep too small"), so the body nets and their capacitors are dropped here.

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+0-9.eE]+?)([fpnumk]?)$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w",)
JUNCTION_SIDE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def value(text):
    """Return the number of a SPICE value such as 1.52p."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"unreadable value {text}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def spice(number, unit):
    """Write a number in the unit given (u for lengths, p for areas)."""
    return f"{number / SCALE[unit]:.6g}{unit}"


def drop_resistor_bodies(lines):
    """Return the lines without the floating rppd bodies, their count and their capacitance in fF."""
    bodies = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    resistors = sum(1 for line in lines if line.startswith("X") and len(line.split()) > 4
                    and line.split()[4] == "rppd")
    if len(bodies) != resistors:
        raise ValueError(f"{len(bodies)} floating nets against {resistors} rppd, so some are no resistor body")
    kept, dropped = [], 0.0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "CR" and any(net in bodies for net in words[1:3]):
            if words[0][0] == "C":
                dropped += value(words[3])
            continue
        kept.append(line)
    return kept, len(bodies), dropped * 1e15


def merge(lines):
    """Return the netlist lines with parallel fingers merged, and the counts before and after."""
    output = []
    groups = {}
    order = []
    before = 0
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            output.append(("line", line))
            continue
        before += 1
        name, drain, gate, source, bulk, model = words[:6]
        parameters = dict(word.split("=", 1) for word in words[6:])

        # Group by the unordered drain and source
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "sums": {}, "rest": {}}
            order.append(key)
            output.append(("device", key))
        group = groups[key]
        if "m" in parameters:
            raise ValueError(f"{name} has m=, which this merge does not read")
        group["fingers"] += int(value(parameters.pop("ng", "1")))
        swapped = drain != group["drain"]
        for parameter, text in parameters.items():
            if parameter in SUMMED:
                group["sums"][parameter] = group["sums"].get(parameter, 0.0) + value(text)
            elif parameter in JUNCTION_SIDE:
                # Swap drain and source sides for a finger drawn the other way round
                target = JUNCTION_SIDE[parameter] if swapped else parameter
                group["sums"][target] = group["sums"].get(target, 0.0) + value(text)
            elif parameter != "l":
                group["rest"][parameter] = text

    # Write the merged devices in their first finger's place
    merged = []
    for kind, item in output:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        model, length, gate, bulk, _ = item
        sums = group["sums"]
        fields = [group["name"], group["drain"], gate, group["source"], bulk, model]
        for parameter in ("ad", "pd", "as", "ps"):
            if parameter in sums:
                fields.append(f"{parameter}={spice(sums[parameter], 'p' if parameter in ('ad', 'as') else 'u')}")
        fields.append(f"w={spice(sums['w'], 'u')}")
        fields.append(f"l={length}")
        fields.append(f"ng={group['fingers']}")
        fields.extend(f"{parameter}={text}" for parameter, text in group["rest"].items())
        merged.append(" ".join(fields))
    return merged, before, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]

    # Read, merge and write
    print(f"merge_fingers: reading {source}")
    try:
        with open(source, encoding="ascii") as handle:
            lines = handle.read().splitlines()
        lines, bodies, dropped_fF = drop_resistor_bodies(lines)
        merged, before, after = merge(lines)
    except (OSError, KeyError, ValueError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: error: {source} holds no MOS device", file=sys.stderr)
        return 1
    with open(target, "w", encoding="ascii") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {bodies} floating rppd bodies dropped with {dropped_fF:.1f} fF")
    print(f"merge_fingers: {before} MOS fingers merged into {after} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
