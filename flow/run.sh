#!/bin/bash
# Tuning search through the stock OpenROAD flow
# A failed step, or a report that is missing or unread, fails the run.
set -euo pipefail
cd "$(dirname "$0")/.."
project=$(pwd)
work=$project/build/flow
platform=ihp-sg13g2
design=tune_sar
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
cores=${NUM_CORES:-2}

# Check the tools
for tool in yosys openroad klayout make; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the flow"; exit 1; }

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow to the final report and the GDS
echo "running the stock flow on $design ($platform, slow and fast corners, $cores cores)"
export SAR_PROJECT=$project
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log"
    echo "error: the flow stopped with status $status, log in build/flow/flow.log"
    exit 1
fi
echo "flow finished, log in build/flow/flow.log"

# Read the router's violation and antenna counts
route_metrics=$logs/5_2_route.json
[ -f "$route_metrics" ] || { echo "error: no routing metrics $route_metrics"; exit 1; }
read_metric() {
    python3 -c 'import json, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
assert isinstance(value, int) and value >= 0
print(value)' "$route_metrics" "$1" || { echo "error: no $1 in $route_metrics" >&2; return 1; }
}
route_count=$(read_metric detailedroute__route__drc_errors)
antenna_count=$(read_metric detailedroute__antenna__violating__nets)
echo "detailed routing violations: $route_count"
echo "antenna violations: $antenna_count"

# Run the kit's DRC deck on the GDS
# Density rules hold for a whole chip after its fill, not for a block
# alone, so the deck runs with them off here.
gds=$results/6_final.gds
[ -f "$gds" ] || { echo "error: no GDS $gds"; exit 1; }
drc_deck=$FLOW_HOME/platforms/$platform/drc/sg13g2_minimal.lydrc
drc_report=$reports/6_drc_block.lyrdb
echo "running the kit's DRC deck on the GDS, density rules off"
klayout -zz -rd in_gds="$gds" -rd report_file="$drc_report" -rd densityRules=false \
    -r "$drc_deck" > "$work/drc.log" 2>&1 || { tail -n 20 "$work/drc.log"; echo "error: the DRC run failed"; exit 1; }
drc_count=$(python3 -c 'import sys, xml.etree.ElementTree as tree
root = tree.parse(sys.argv[1]).getroot()
assert root.tag == "report-database"
print(len(root.findall("./items/item")))' "$drc_report") || { echo "error: no DRC count in $drc_report"; exit 1; }
echo "DRC violations: $drc_count"

# Read the slack of each corner
slack_report=$reports/6_slack.rpt
[ -f "$slack_report" ] || { echo "error: no slack report $slack_report"; exit 1; }
read_worst() {
    local check=$1 worst="" corner value
    for corner in slow fast; do
        value=$(awk -v c="$check" -v k="$corner" '$1 == c && $2 == k && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ {print $3}' "$slack_report")
        [ -n "$value" ] || { echo "error: no $check slack for $corner in $slack_report" >&2; return 1; }
        echo "$check slack at $corner: $value ns" >&2
        if [ -z "$worst" ] || awk -v a="$value" -v b="$worst" 'BEGIN {exit !(a < b)}'; then
            worst=$value
        fi
    done
    echo "$worst"
}
setup_slack=$(read_worst setup)
hold_slack=$(read_worst hold)

# Figures
echo "route_violations = $((route_count + antenna_count + drc_count))"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"

# Mark the finished run for make
touch "$work/finished"
