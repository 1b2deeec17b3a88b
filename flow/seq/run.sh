#!/usr/bin/env bash
# sequencer through the stock OpenROAD flow up to routing, then timed at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
build=$root/build/flow/seq

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no OpenROAD-flow-scripts at $FLOW_HOME" >&2; exit 1; }
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# flow, fresh each run
rm -rf "$build"
mkdir -p "$build"
start=$(date +%s)
if ! make -C "$build" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/seq/config.mk" SEQ_ROOT="$root" \
        WORK_HOME="$build" route > "$build/flow.log" 2>&1; then
    tail -n 40 "$build/flow.log" >&2
    echo "error: the flow stopped, see $build/flow.log" >&2
    exit 1
fi
echo "flow to routing: $(( $(date +%s) - start )) s"

# routing check and timing
results=$build/results/ihp-sg13g2/seq/base
SEQ_ODB=$results/5_route.odb SEQ_DRC=$build/reports/ihp-sg13g2/seq/base/5_route_drc.rpt SEQ_BUILD=$build \
    SEQ_SDC=$root/flow/seq/constraint.sdc PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -no_init -no_splash -exit "$root/flow/seq/timing.tcl" > "$build/timing.log" 2>&1 || {
    tail -n 40 "$build/timing.log" >&2
    echo "error: timing stopped, see $build/timing.log" >&2
    exit 1
}
grep -E '^(slow|fast|drc) ' "$build/timing.log" || true
for name in route_violations setup_slack_ns hold_slack_ns; do
    line=$(grep -E "^$name = -?[0-9.]+$" "$build/timing.log") || { echo "error: timing printed no $name" >&2; exit 1; }
    echo "$line"
done
