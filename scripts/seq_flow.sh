#!/usr/bin/env bash
# ---- seq_flow.sh : wake_seq through the stock OpenROAD flow ----
# usage: scripts/seq_flow.sh   (from the project's root; prints route_violations, setup_slack_ns, hold_slack_ns)
# The flow's own `make lvs` fails as installed, so the run stops at the finished, routed design.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() { echo "seq_flow: $*" >&2; exit 1; }

# Tools and flow
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# A fresh work folder of its own
if [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/flow; else work=$root/build/flow; fi
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log

# The flow's own make must not join an outer make's job server: under `make -j` it raced its
# own targets ("No rule to make target ... 2_1_floorplan.sdc")
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# The flow's own settings: corners' Liberty, SDC and folders
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/wake_seq/config.mk" WORK_HOME="$work" NUM_CORES=2)
setting() {
    local value
    value=$(cd "$work" && "${flow[@]}" -s "print-$1" 2>>"$log" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow has no $1; see $log"
    echo "$value"
}
slow=$(setting SLOW_LIB_FILES)
fast=$(setting FAST_LIB_FILES)
sdc=$(setting SDC_FILE)
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
for file in "$slow" "$fast" "$sdc"; do [ -f "$file" ] || fail "no file $file"; done

# Synthesis to the routed, finished design on two threads
start=$SECONDS
( cd "$work" && "${flow[@]}" finish ) >> "$log" 2>&1 || fail "the flow failed; see $log"
[ -f "$results/6_final.odb" ] || fail "the flow left no 6_final.odb; see $log"

# Slack at the slow and the fast corner, one Liberty at a time
for corner in slow fast; do
    SEQ_FLOW_LIBERTY=${!corner} SEQ_FLOW_RESULTS=$results SEQ_FLOW_SDC=$sdc SEQ_FLOW_SLACK=$work/slack_$corner.txt \
        openroad -exit -no_init -no_splash -threads 2 scripts/seq_flow_sta.tcl > "$work/sta_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed; see $work/sta_$corner.log"
done
echo "seq_flow: flow and timing took $((SECONDS - start)) s; logs in $work" >&2

python3 scripts/seq_flow_results.py "$logs/5_2_route.json" "$work/slack_slow.txt" "$work/slack_fast.txt"
