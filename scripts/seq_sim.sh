#!/usr/bin/env bash
# ---- seq_sim.sh : sequencer bench and reset test in Icarus ----
# usage: scripts/seq_sim.sh bench|reset
# prints failures = N (bench) or unknown_outputs = N (reset, RTL and netlist summed)
set -euo pipefail
cd "$(dirname "$0")/.."

die() { echo "seq_sim: $*" >&2; exit 1; }

[ $# -eq 1 ] && [[ $1 == bench || $1 == reset ]] || {
    echo "seq_sim: usage: seq_sim.sh bench|reset" >&2; exit 2; }
test=$1

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || die "$tool is not on PATH"
done

work=${SIGNOFF_DIR:-build/seq/$test}
mkdir -p "$work"

# the RTL carries no timescale and inherits the bench's
compile() {  # OUTPUT SOURCES...
    local output=$1
    shift
    iverilog -g2012 -Wall -Wno-timescale -o "$output" "$@" > "${output%.vvp}.compile.log" 2>&1 || {
        cat "${output%.vvp}.compile.log" >&2; die "compilation of $output failed"; }
}

# run a compiled test; its log must hold exactly one line FIGURE = integer
run() {  # NAME FIGURE
    local name=$1 figure=$2 log=$work/$1.log lines value
    vvp -n "$work/$1.vvp" > "$log" 2>&1 || { tail -n 20 "$log" >&2; die "$name: simulation failed, log in $log"; }
    # summary lines, and the first mismatches
    grep -v -e '^FAIL' -e "^$figure\b" "$log" >&2 || true
    grep -m 20 '^FAIL' "$log" >&2 || true
    lines=$(grep -c "^$figure\b" "$log" || true)
    [ "$lines" -eq 1 ] || die "$name: $lines lines name $figure in $log, expected one"
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$log")
    [ -n "$value" ] || die "$name: garbled figure line in $log: $(grep "^$figure\b" "$log")"
    echo "$value"
}

case $test in
bench)
    [ -f rtl/wake_seq.sv ] || die "rtl/wake_seq.sv is missing"
    compile "$work/bench.vvp" rtl/tb/wake_seq_tb.sv rtl/wake_seq.sv
    failures=$(run bench failures)
    echo "failures = $failures"
    ;;
reset)
    netlist=build/wake_seq.v
    [ -f "$netlist" ] || die "$netlist is missing: run make -C rtl"
    [ "$netlist" -nt rtl/wake_seq.sv ] || die "$netlist is older than rtl/wake_seq.sv: run make -C rtl"
    [ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
    models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    for file in primitives.v sky130_fd_sc_hd.v; do
        [ -f "$models/$file" ] || die "cell model $models/$file is missing"
    done
    compile "$work/reset_rtl.vvp" rtl/tb/wake_seq_reset_tb.sv rtl/wake_seq.sv
    # functional cell models, one unit delay in each flop
    compile "$work/reset_gates.vvp" -DFUNCTIONAL -DUNIT_DELAY=#1 rtl/tb/wake_seq_reset_tb.sv \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist"
    rtl=$(run reset_rtl unknown_outputs)
    gates=$(run reset_gates unknown_outputs)
    echo "RTL: $rtl unknown output bits"
    echo "netlist $netlist with the kit's cell models: $gates unknown output bits"
    echo "unknown_outputs = $((rtl + gates))"
    ;;
esac
