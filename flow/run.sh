#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "error: FLOW_HOME (${FLOW_HOME:-unset}) holds no stock flow Makefile" >&2
    exit 1
fi

root=$PWD
work=build/flow
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" NUM_CORES=2)
results=$work/results/sky130hd/cal_ctrl/base
reports=$work/reports/sky130hd/cal_ctrl/base
export TMPDIR=/tmp

# STOCK FLOW
# Every run starts from the RTL, because CI may hold no earlier results.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "error: the stock flow stopped (see $work/flow.log)" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

# SLACK PER CORNER
# The flow's final report gives the worst path over both corners together, not each corner's
# own, so OpenSTA times the final layout once per corner with that corner's Liberty alone.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$liberty" ] || { echo "error: config.mk gives no $variable" >&2; exit 1; }
    cat > "$work/sta_$corner.tcl" <<TCL
foreach file {$liberty} { read_liberty \$file }
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
puts "corner $corner: $liberty"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4 -format full_clock_expanded
TCL
    if ! openroad -no_init -exit "$work/sta_$corner.tcl" > "$reports/6_sta_$corner.rpt" 2>&1; then
        tail -n 20 "$reports/6_sta_$corner.rpt" >&2
        echo "error: OpenSTA stopped at the $corner corner (see $reports/6_sta_$corner.rpt)" >&2
        exit 1
    fi
done

# FIGURES
python3 scripts/flow_figures.py "$work"
