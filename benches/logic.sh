#!/usr/bin/env bash
# Trim logic testbenches in Icarus
set -euo pipefail
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# Run each testbench against the search
for bench in trim_reset_tb trim_sar_tb; do
    echo "logic: $bench"
    iverilog -g2012 -o "$folder/$bench.vvp" "benches/$bench.sv" rtl/trim_sar.sv
    vvp -n "$folder/$bench.vvp"
done
