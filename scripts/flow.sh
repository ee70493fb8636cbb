#!/bin/sh
# trim_logic through the stock OpenROAD flow, then sign-off timing at the slow and fast corners
set -eu
root=$(pwd)
work="$root/build/flow"
mkdir -p "$work"
export PROJECT_ROOT="$root" TMPDIR=/tmp

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log"
    exit 1
}

results="$work/results/sky130hd/trim_logic/base"
reports="$work/reports/sky130hd/trim_logic/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || { echo "flow: missing $file"; exit 1; }
done

# routing faults left by the detailed router
violations=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
echo "violations = $violations"

kit_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in ss_100C_1v60 ff_n40C_1v95; do
    CORNER_LIB="$kit_lib/sky130_fd_sc_hd__$corner.lib" RESULTS="$results" \
        openroad -exit -no_init "$root/scripts/flow_timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -20 "$work/timing_$corner.log"
        exit 1
    }
    echo "corner $corner"
    grep -E "^(setup|hold)_slack_ns = " "$work/timing_$corner.log"
done
