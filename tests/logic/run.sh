#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$(mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" && pwd) || { echo "logic: cannot use $SIGNOFF_DIR" >&2; exit 1; }
else
    out=$root/build/logic
fi
cd "$root" || exit 1
mkdir -p "$out"
log=$out/logic.log
: > "$log"
params=tests/cases/model/params_tt.txt
status=0

fail() {
    echo "logic: $1" | tee -a "$log" >&2
    status=1
}

# compile, run, and print the bench's last line if it is the figure
run_bench() {
    local name=$1 figure=$2 args=$3
    shift 3
    echo "== $name: iverilog -g2012 $*" >> "$log"
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" >> "$log" 2>&1; then
        fail "$name did not compile (see $log)"
        return
    fi
    echo "== $name: vvp -n $name.vvp $args" >> "$log"
    vvp -n "$out/$name.vvp" $args > "$out/$name.out" 2>&1
    local code=$?
    cat "$out/$name.out" >> "$log"
    if [ $code -ne 0 ]; then
        fail "$name ended with status $code (see $log)"
        return
    fi
    local last
    last=$(grep -v '^[[:space:]]*$' "$out/$name.out" | tail -n 1)
    if [[ ! $last =~ ^$figure\ =\ [0-9]+$ ]]; then
        fail "$name printed no $figure as its last line (see $log)"
        return
    fi
    echo "$last"
}

if [ ! -r "$params" ]; then
    fail "no model parameter file $params"
else
    run_bench cal_ctrl_tb failures "+model_params=$params" \
        tests/logic/cal_ctrl_tb.sv model/rx_channel_model.sv rtl/cal_ctrl.sv
fi
run_bench reset_tb reset_unknown_outputs "" tests/logic/reset_tb.sv rtl/cal_ctrl.sv

exit $status
