#!/bin/bash
# SAR power at 24 MHz from the routed netlist
# Needs the routed design of flow/run.sh in build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."
project=$(pwd)
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$project/build/flow/results/ihp-sg13g2/tune_sar/base
work=$project/build/flow/power

# Check the tools and the routed design
for tool in iverilog vvp openroad python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
for file in 6_final.v 6_final.odb 6_final.spef; do
    [ -f "$results/$file" ] || { echo "error: no $file in build/flow, run flow/run.sh first"; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# Simulate the routed netlist
# The kit's cell models carry edge paths that Icarus leaves out with a
# warning; they hold no delay, so nothing is lost.
echo "building the routed netlist's power bench"
iverilog -g2012 -I tests/sar -o "$work/bench" flow/power_bench.sv "$results/6_final.v" \
    "$platform_dir/verilog/sg13g2_stdcell.v" 2> "$work/build.log" \
    || { cat "$work/build.log"; echo "error: the power bench did not build"; exit 1; }
for record in search idle; do
    echo "recording the $record stretch"
    vvp -n "$work/bench" +vcd="$work/$record.vcd" +record="$record" | tee "$work/$record.log"
    grep -q '^recorded [0-9]* periods$' "$work/$record.log" || { echo "error: the $record stretch was not recorded"; exit 1; }
done

# Report the power of each stretch
echo "reporting power at the typical corner"
POWER_LIB=$platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
POWER_ODB=$results/6_final.odb \
POWER_SPEF=$results/6_final.spef \
POWER_SDC=$project/flow/tune_sar.sdc \
POWER_DIR=$work \
    openroad -no_init -exit flow/power.tcl > "$work/openroad.log" 2>&1 \
    || { tail -n 20 "$work/openroad.log"; echo "error: the power report failed"; exit 1; }

# Read each total, with every pin annotated from the VCD
read_total() {
    local record=$1
    python3 - "$work/${record}_power.json" "$work/${record}_annotation.rpt" <<'PYTHON'
import json, re, sys
total = json.load(open(sys.argv[1]))["Total"]["total"]
annotation = open(sys.argv[2]).read()
annotated = re.search(r"^vcd\s+(\d+)$", annotation, re.M)
unannotated = re.search(r"^unannotated\s+(\d+)$", annotation, re.M)
if not annotated or not unannotated:
    sys.exit("error: unread annotation report " + sys.argv[2])
if int(annotated.group(1)) == 0 or int(unannotated.group(1)) != 0:
    sys.exit("error: %s pins unannotated in %s" % (unannotated.group(1), sys.argv[2]))
print("%.2f" % (total * 1e6))
PYTHON
}
search_uw=$(read_total search)
idle_uw=$(read_total idle)
echo "logic_power_search_uw = $search_uw"
echo "logic_power_idle_uw = $idle_uw"
