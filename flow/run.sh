#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results=$work/results/ihp-sg13g2/offset_search/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)

# PLACE AND ROUTE
# The flow's make would keep stale stages, so every run starts empty.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$work/flow.log" 2>&1; then
    echo "the flow stopped, see $work/flow.log"
    exit 1
fi

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
    if ! RESULTS=$results LIBERTY=$libraries/${liberty[$corner]} \
            openroad -exit -no_init -no_splash -threads 2 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        echo "timing at the $corner corner failed, see $work/timing_$corner.log"
        exit 1
    fi
done

python3 -m odiris.flow_report "$work"
