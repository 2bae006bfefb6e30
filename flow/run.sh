#!/usr/bin/env bash
# Trim logic through the stock flow
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
out=${SIGNOFF_DIR:-$work/figures}
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/steps" "$work/figures"
mkdir -p "$work/steps" "$out"

# Run the flow stage by stage
for step in synth floorplan place cts route finish; do
    echo "flow: $step"
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$step" \
            > "$work/steps/$step.log" 2>&1; then
        tail -n 30 "$work/steps/$step.log" >&2
        echo "flow: $step failed, see build/flow/steps/$step.log" >&2
        exit 1
    fi
done

# Check the final layout with the kit's minimal deck. Its density rules are
# switched off because they apply to the filled chip, not to a bare block.
echo "flow: drc"
klayout -b -r "$platform/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
    -rd report_file="$out/6_drc.lyrdb" -rd densityRules=false > "$work/steps/drc.log" 2>&1 \
    || { tail -n 30 "$work/steps/drc.log" >&2; exit 1; }

# Time each corner in a session of its own
for corner in slow fast; do
    echo "flow: timing at $corner"
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER=$corner LIBERTY=$lib ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads 2 flow/timing.tcl > "$out/timing_$corner.rpt" 2>&1 \
        || { tail -n 30 "$out/timing_$corner.rpt" >&2; exit 1; }
done

# Read the figures
cp "$logs/5_2_route.log" "$out/"
python3 flow/report.py --route "$out/5_2_route.log" --drc "$out/6_drc.lyrdb" \
    --timing slow "$out/timing_slow.rpt" --timing fast "$out/timing_fast.rpt"
