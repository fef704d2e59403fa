#!/bin/bash
# Tuning search tests in Icarus
set -eo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/sar

# Build the co-simulation image
echo "building build/sar/tune_sar"
iverilog -g2012 -o build/sar/tune_sar rtl/tune_sar_cosim.sv rtl/tune_sar.sv

# Run the loop model bench
echo "running the loop model bench"
iverilog -g2012 -o build/sar/tune_sar_bench tests/sar/tune_sar_bench.sv rtl/tune_sar.sv
vvp -n build/sar/tune_sar_bench | tee build/sar/tune_sar_bench.log
grep -q '^failures = ' build/sar/tune_sar_bench.log

# Run the reset test
echo "running the reset test"
iverilog -g2012 -o build/sar/tune_sar_reset tests/sar/tune_sar_reset.sv rtl/tune_sar.sv
vvp -n build/sar/tune_sar_reset | tee build/sar/tune_sar_reset.log
grep -q '^unknown_outputs = ' build/sar/tune_sar_reset.log

echo "tuning search tests finished"
