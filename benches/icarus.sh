#!/bin/sh
# Compiles and runs one Icarus testbench: sh benches/icarus.sh FIGURE TOP SOURCE...
# Exits non-zero unless the run ends and prints exactly one "FIGURE = N" line.
set -u
if [ $# -lt 3 ]; then
    echo "usage: sh benches/icarus.sh FIGURE TOP SOURCE..." >&2
    exit 2
fi
figure=$1
top=$2
shift 2
run_dir=${SIGNOFF_DIR:-build/logic/$top}
mkdir -p "$run_dir" || exit 1

# Icarus compiles some unsupported constructs with only a "sorry" message and then simulates
# them wrongly, so those count as compile errors here.
if ! iverilog -g2012 -s "$top" -o "$run_dir/$top.vvp" "$@" > "$run_dir/compile.log" 2>&1; then
    cat "$run_dir/compile.log" >&2
    echo "$top: compile failed" >&2
    exit 1
fi
cat "$run_dir/compile.log" >&2
if grep -qi "sorry" "$run_dir/compile.log"; then
    echo "$top: Icarus does not support a construct in the sources" >&2
    exit 1
fi

(cd "$run_dir" && vvp -n "$top.vvp") > "$run_dir/$top.log" 2>&1
status=$?
cat "$run_dir/$top.log"
if [ $status -ne 0 ]; then
    echo "$top: simulation exited with status $status" >&2
    exit 1
fi
if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$run_dir/$top.log")" -ne 1 ]; then
    echo "$top: no single \"$figure = N\" line in the simulation log" >&2
    exit 1
fi
