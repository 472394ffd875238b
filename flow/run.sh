#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
results=$work/results/ihp-sg13g2/tot_counter/base
logs=$work/logs/ihp-sg13g2/tot_counter/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

# the flow tree is reused by make, so each run starts from an empty one
rm -rf "$work"
mkdir -p "$work"

if ! WORK_HOME=$PWD/$work NUM_CORES=2 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=$PWD/flow/config.mk \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! TIMING_LIBERTY=$liberty TIMING_RESULTS=$results TIMING_SDC=flow/tot_counter.sdc \
            openroad -no_init -threads 1 -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

tclsh scripts/flow_figures.tcl "$logs" slow "$work/timing_slow.log" fast "$work/timing_fast.log"
