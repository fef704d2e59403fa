#!/usr/bin/env bash
# Model bench
#
# The transistor filter runs at every code instead of after a tuning search, which costs
# about 80 s; the code that the loop chooses is among them, so the worst code bounds it.
set -euo pipefail
root=$(pwd)
templates="$root/benches/model"
codes="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"
export PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}"
cd "$SIGNOFF_DIR"

# Banks' keeper
# Every bit of every bank has a keeper, and the model takes one keeper law for all of them.
# A drawn bank's extracted netlist numbers its devices, so its keeper is found by its nets:
# a PMOS from a bit's node to the bottom port, gated by that bit's gate line.
keeper_line() {
    local lines devices
    lines=$(grep -E '^(xkeeper[0-9]+|X[0-9]+ node[0-9]+ gate[0-9]+ bottom bottom sg13_lv_pmos) ' "$SIGNOFF_NETLIST") \
        || { echo "error: no keeper in the banks" >&2; exit 1; }
    devices=$(echo "$lines" | awk '{ $1 = $2 = $3 = ""; print }' | sort -u | wc -l)
    [ "$devices" -eq 1 ] || { echo "error: the banks' keepers differ, and the model has one keeper law" >&2; exit 1; }
    # name the bit's node and gate as the keeper deck drives them
    echo "$lines" | head -n 1 | awk '{ $1 = "xkeeper"; $2 = "node0"; $3 = "gate0"; print }'
}

# Fill a template
# The section's own cross capacitors stand in the passive deck, and the banks' own keeper in
# the keeper deck, so that a resize there is seen.
write_deck() {
    local name=$1 parameters=${2:-}
    local cross keeper
    cross=$(grep -E '^xbeta2' "$root/spice/lpf3.spice") || { echo "error: no cross capacitors in the section" >&2; exit 1; }
    keeper=$(keeper_line)
    sed -e "s#@header@#$SIGNOFF_HEADER#" -e "s#@netlist@#$SIGNOFF_NETLIST#" -e "s#@root@#$root#" \
        -e "s#@codes@#$codes#" -e "s#@vdd@#$SIGNOFF_VDD#" -e "s#@parameters@#$parameters#" \
        "$templates/$name.sp" | awk -v cross="$cross" -v keeper="$keeper" \
        '$0 == "@cross@" { print cross; next } $0 == "@keeper@" { print keeper; next } { print }' > "$name.sp"
}

# Set a deck's code lines to a code's levels
set_code() {
    local deck=$1 code=$2 bit level
    for bit in 0 1 2 3; do
        level=$(python3 -c "print($SIGNOFF_VDD if ($code >> $bit) & 1 else 0)")
        sed -i "s#@code$bit@#$level#" "$deck"
    done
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
write_deck keeper
run_deck passives
run_deck opamp
run_deck keeper

# Fit
echo "fitting the model"
python3 -m measure.model_fit fit .

# Model and transistors at every code
write_deck model "$(cat parameters.txt)"
write_deck filter
run_deck model
run_deck filter

# Check the compiled model against its own equations
echo "checking the model against its equations"
python3 -m measure.model_fit equations .
for code in $codes; do
    grep -q "^ran code $code\$" filter.log || { echo "error: the filter deck did not reach code $code" >&2; exit 1; }
done

# Compare
echo "comparing the model with the transistors"
python3 -m measure.model_fit compare . | tee compare.log

# Intermodulation on the model, for the records only
# MODEL_IM3_AMPLITUDES lists tone amplitudes in volts. The op-amps' cubic error coefficient
# comes from the transistor filter with 100 mV tones at the model's code nearest 4 MHz. Each
# amplitude runs with both distortion terms, and again without them for the transient's
# numerical floor.
if [ -n "${MODEL_IM3_AMPLITUDES:-}" ]; then
    code=$(sed -n 's/^nearest_code = //p' compare.log)
    [ -n "$code" ] || { echo "error: no nearest code in the comparison" >&2; exit 1; }
    write_deck opamp_distortion
    sed -i "s#@amplitude@#0.1#g" opamp_distortion.sp
    set_code opamp_distortion.sp "$code"
    run_deck opamp_distortion
    python3 -m measure.model_fit distortion .
    for amplitude in $MODEL_IM3_AMPLITUDES; do
        millivolts=$(python3 -c "print(round($amplitude * 1e3))")
        for kind in model floor; do
            # the floor run drops both distortion terms
            parameters=$(cat parameters_distortion.txt)
            [ "$kind" = floor ] && parameters="$(cat parameters.txt) error_cubic=0 keeper_current=0"
            write_deck im3 "$parameters"
            sed -i -e "s#@amplitude@#$amplitude#" -e "s#@name@#${kind}_${millivolts}mv#" im3.sp
            set_code im3.sp "$code"
            mv im3.sp "im3_${kind}_${millivolts}mv.sp"
            run_deck "im3_${kind}_${millivolts}mv"
            figure=$(python3 -m measure.im3 "im3_${kind}_${millivolts}mv.txt" | sed -n 's/^im3_dbc = //p')
            [ -n "$figure" ] || { echo "error: no IM3 from im3_${kind}_${millivolts}mv.txt" >&2; exit 1; }
            if [ "$kind" = model ]; then
                echo "im3_${millivolts}mv_dbc = $figure"
            else
                echo "im3_floor_${millivolts}mv_dbc = $figure"
            fi
        done
    done
fi
