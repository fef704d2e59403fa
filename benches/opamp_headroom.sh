#!/usr/bin/env bash
# Op-amp headroom bench
#
# The headroom lines probe devices by their schematic names, which an extracted netlist
# renumbers. Extraction here is capacitance only, so the operating point is the
# schematic's. The bench reads the headroom on the schematic devices and checks that the
# configured netlist (the extracted op-amp, where it is drawn) sits at the same operating
# point, within 1 mV on every internal node.
set -euo pipefail
root=$(pwd)
body="$root/benches/opamp_headroom.sp"
nodes="tail ctail x1 x2 cmc cmd mid oap oan sense"
cd "$SIGNOFF_DIR"

# Write both decks
write_deck() {
    local deck=$1 opamp=$2 control=$3
    {
        echo "Filter op-amp headroom, $opamp"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $root/cells/unit_res.spice"
        echo ".include $opamp"
        echo ".include $root/benches/include/opamp_fixture.inc"
        cat "$control"
        echo ".end"
    } > "$deck"
}
echo "writing the headroom and operating-point decks"
sed -n '/^\.control/,/^\.endc/p' "$body" > headroom.control
{
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    for node in $nodes; do
        case $node in
            oap|oan|sense) echo "echo \"node $node \$&v($node)\"" ;;
            *) echo "echo \"node $node \$&v(xdut.$node)\"" ;;
        esac
    done
    echo ".endc"
} > nodes.control
write_deck headroom.sp "$root/cells/opamp.spice" headroom.control
write_deck schematic_nodes.sp "$root/cells/opamp.spice" nodes.control
write_deck configured_nodes.sp "$SIGNOFF_NETLIST" nodes.control

# Run the three decks
for deck in headroom schematic_nodes configured_nodes; do
    echo "running $deck"
    ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { echo "error: ngspice failed on $deck.sp" >&2; exit 1; }
    if grep -q -i "error" "$deck.log"; then
        echo "error: ngspice reported an error in $deck.sp" >&2
        grep -i "error" "$deck.log" >&2
        exit 1
    fi
done

# Compare the operating points
python3 - "$nodes" <<'PYTHON'
import sys

names = sys.argv[1].split()

def read(path):
    values = {}
    with open(path, encoding="ascii") as handle:
        for line in handle:
            parts = line.split()
            if len(parts) == 3 and parts[0] == "node":
                values[parts[1]] = float(parts[2])
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"error: {path} has no voltage for {' '.join(missing)}")
    return values

schematic = read("schematic_nodes.log")
configured = read("configured_nodes.log")
difference = max(abs(schematic[name] - configured[name]) for name in names) * 1e3
print(f"dc_difference_mv = {difference:.6g}")
if difference > 1.0:
    sys.exit(f"error: the configured netlist sits {difference:.3g} mV from the schematic's operating point")
PYTHON

# Print the figures of the headroom deck
grep -E "^(headroom_mv|vout_cm_worst_mv) = |headroom [-0-9.e]+ mV|common mode offset" headroom.log
