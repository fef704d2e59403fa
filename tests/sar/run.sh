#!/bin/bash
# Tuning search tests in Icarus
set -eo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/sar
which_tests=${1:-all}

# Build the co-simulation image
echo "building build/sar/tune_sar"
iverilog -g2012 -o build/sar/tune_sar rtl/tune_sar_cosim.sv rtl/tune_sar.sv

# Run one test and check that it printed its figure
run_test() {
    local name=$1 figure=$2
    echo "running $name"
    iverilog -g2012 -I tests/sar -o "build/sar/$name" "tests/sar/$name.sv" rtl/tune_sar.sv
    vvp -n "build/sar/$name" | tee "build/sar/$name.log"
    grep -q "^$figure = [0-9][0-9]*\$" "build/sar/$name.log"
}

# Loop model bench
if [ "$which_tests" = all ] || [ "$which_tests" = bench ]; then
    run_test tune_sar_bench failures
fi

# Reset test
if [ "$which_tests" = all ] || [ "$which_tests" = reset ]; then
    run_test tune_sar_reset unknown_outputs
fi

echo "tuning search tests finished"
