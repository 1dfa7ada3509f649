#!/bin/sh
# Stock ORFS on naiphase_ctrl: flow/run.sh RUN_FOLDER
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "$1" && cd "$1" && pwd)
cores=${NUM_CORES:-2}

# every result, log and report goes under the run folder
flow() {
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
        NAIPHASE_ROOT="$root" WORK_HOME="$run" NUM_CORES="$cores" "$@"
}

flow finish
flow run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=naiphase_report

# activity in lock, for the power of the routed block
"$root/flow/lock_power.sh" "$run"
