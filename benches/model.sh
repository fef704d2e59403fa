#!/usr/bin/env bash
# Model bench
#
# Fits the Verilog-A model to its blocks at this corner (unit resistor, banks at every code,
# the cross capacitors of integrator 2, the extracted op-amp's gain), runs the model and the
# transistor filter at every code, and prints the worst cutoff disagreement. The decks are
# written from the templates in benches/model/.
set -euo pipefail
root=$(pwd)
templates="$root/benches/model"
codes="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"
export PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}"
cd "$SIGNOFF_DIR"

# Fill a template
# The section's own cross capacitors stand in the passive deck, so that a resize there is seen.
write_deck() {
    local name=$1 parameters=${2:-}
    local cross
    cross=$(grep -E '^xbeta2' "$root/spice/lpf3.spice") || { echo "error: no cross capacitors in the section" >&2; exit 1; }
    sed -e "s#@header@#$SIGNOFF_HEADER#" -e "s#@netlist@#$SIGNOFF_NETLIST#" -e "s#@root@#$root#" \
        -e "s#@codes@#$codes#" -e "s#@vdd@#$SIGNOFF_VDD#" -e "s#@parameters@#$parameters#" \
        "$templates/$name.sp" | awk -v cross="$cross" '$0 == "@cross@" { print cross; next } { print }' > "$name.sp"
}

# Run one deck and fail on any error it reports
run_deck() {
    local name=$1
    echo "running $name"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "error: ngspice failed on $name.sp" >&2; tail -n 20 "$name.log" >&2; exit 1; }
    if grep -E -i -q '^[[:space:]]*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|unknown model type' "$name.log"; then
        echo "error: ngspice reported an error in $name.sp" >&2
        grep -E -i '^[[:space:]]*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|unknown model type' "$name.log" >&2
        exit 1
    fi
}

# Blocks
echo "writing the block decks at $SIGNOFF_CORNER"
write_deck passives
write_deck opamp
run_deck passives
run_deck opamp

# Fit
echo "fitting the model"
python3 -m measure.model_fit fit .

# Model and transistors at every code
write_deck model "$(cat parameters.txt)"
write_deck filter
run_deck model
run_deck filter
for code in $codes; do
    grep -q "^ran code $code\$" filter.log || { echo "error: the filter deck did not reach code $code" >&2; exit 1; }
done

# Compare
echo "comparing the model with the transistors"
python3 -m measure.model_fit compare .
