#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on sky130hd, then its timing, delays and power, in the
# folder given as the first argument (build/flow by default)
set -euo pipefail

root=$(pwd)
build=$(realpath -m "${1:-build/flow}")
work=$build/orfs
sessions=$build/sessions
results=$work/results/sky130hd/sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
start=$(date +%s)

rm -rf "$work" "$sessions"
mkdir -p "$work" "$sessions"

# place and route
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" PROJECT_ROOT="$root" > "$build/flow.log" 2>&1; then
    tail -n 30 "$build/flow.log"
    echo "flow failed, see $build/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || { echo "flow left no $file" >&2; exit 1; }
done

# switching activity from the RTL
iverilog -g2012 -o "$build/activity.vvp" flow/activity_tb.sv rtl/sequencer.sv
(cd "$build" && vvp -n activity.vvp) > "$build/activity.log"
[ -s "$build/activity.vcd" ] || { echo "no activity dump" >&2; exit 1; }

# one Liberty corner a session
session() {
    local task=$1 mode=$2 corner=$3 derate=$4
    local name=${task}_${mode}_${corner}
    if ! FLOW_RESULTS="$results" PROJECT_ROOT="$root" ACTIVITY_VCD="$build/activity.vcd" \
            TIMING_TASK=$task TIMING_MODE=$mode TIMING_LIB="$libs$corner.lib" TIMING_DERATE=$derate \
            TIMING_OUT="$sessions/$name.txt" TIMING_SDF="$sessions/$name.sdf" \
            openroad -no_init -exit flow/timing.tcl > "$sessions/$name.log" 2>&1; then
        tail -n 20 "$sessions/$name.log"
        echo "timing session $name failed" >&2
        exit 1
    fi
}

for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95; do
    session check fast $corner 1
done
for corner in ss_n40C_1v40 ss_100C_1v40 ff_n40C_1v65 ff_100C_1v65; do
    session check lv $corner 1
done
for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    session bound fast $corner 1
done
for corner in ff_n40C_1v65 ff_100C_1v65; do
    session bound lv $corner 1
done
for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    session measure fast $corner 0
done
for corner in ss_n40C_1v40 ss_100C_1v40 ff_n40C_1v65 ff_100C_1v65; do
    session measure lv $corner 0
done
session power fast tt_025C_1v80 0
session power lv ff_100C_1v65 0

# route violations from the detailed router's last report
drc=$work/reports/sky130hd/sequencer/base/5_route_drc.rpt
[ -f "$drc" ] || { echo "no detailed-route report" >&2; exit 1; }
echo "route_violations = $(grep -c '^violation type' "$drc" || true)"

tclsh flow/figures.tcl "$sessions" "$build/sequencer_timing.spice"

end=$(date +%s)
echo "flow_wall_s = $((end - start))"
