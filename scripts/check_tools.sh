#!/usr/bin/env bash
# Fails with a plain message when a tool or the kit is missing.
set -u
status=0
for tool in xschem ngspice iverilog vvp magic klayout openroad yosys signoff python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "error: $tool is not on PATH" >&2
        status=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.tech/combined" ]; then
    echo "error: the sky130A kit is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2
    status=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/sky130hd" ]; then
    echo "error: OpenROAD's stock flow with sky130hd is not under FLOW_HOME (${FLOW_HOME:-unset})" >&2
    status=1
fi
exit $status
