#!/bin/sh
# runs the logic through the asap7 flow as shipped, then times the final
# layout at each corner alone; FLOW_WORK moves the work directory
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

rm -rf "$work"
mkdir -p "$work"
: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD-flow-scripts flow folder}"
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=3 "$@"
}

# the final report holds the layout and its extraction; no GDS is needed
flow "$work/logs/asap7/farin/base/6_report.log" elapsed
for corner in slow fast; do
    flow run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=timing_$corner FLOW_CORNER=$corner
done
