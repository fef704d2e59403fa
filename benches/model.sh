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
python3 -m measure.model_fit compare . | tee compare.log

# Intermodulation on the model, for the records only
# MODEL_IM3_AMPLITUDES lists tone amplitudes in volts. Each runs with the soft limit fitted
# to the op-amp's transfer, and again without it for the transient's numerical floor.
if [ -n "${MODEL_IM3_AMPLITUDES:-}" ]; then
    code=$(sed -n 's/^nearest_code = //p' compare.log)
    [ -n "$code" ] || { echo "error: no nearest code in the comparison" >&2; exit 1; }
    write_deck distortion
    run_deck distortion
    python3 -m measure.model_fit distortion .
    for amplitude in $MODEL_IM3_AMPLITUDES; do
        millivolts=$(python3 -c "print(round($amplitude * 1e3))")
        for kind in limit floor; do
            # the floor run takes the limit far above any swing
            parameters=$(cat parameters_distortion.txt)
            [ "$kind" = floor ] && parameters="$(cat parameters.txt) v_limit=1e6"
            write_deck im3 "$parameters"
            sed -i -e "s#@amplitude@#$amplitude#" -e "s#@name@#${kind}_${millivolts}mv#" im3.sp
            for bit in 0 1 2 3; do
                level=$(python3 -c "print($SIGNOFF_VDD if ($code >> $bit) & 1 else 0)")
                sed -i "s#@code$bit@#$level#" im3.sp
            done
            mv im3.sp "im3_${kind}_${millivolts}mv.sp"
            run_deck "im3_${kind}_${millivolts}mv"
            figure=$(python3 -m measure.im3 "im3_${kind}_${millivolts}mv.txt" | sed -n 's/^im3_dbc = //p')
            [ -n "$figure" ] || { echo "error: no IM3 from im3_${kind}_${millivolts}mv.txt" >&2; exit 1; }
            if [ "$kind" = limit ]; then
                echo "im3_${millivolts}mv_dbc = $figure"
            else
                echo "im3_floor_${millivolts}mv_dbc = $figure"
            fi
        done
    done
fi
