#!/bin/sh
# Stock ORFS on naiphase_ctrl: flow/run.sh RUN_FOLDER
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "$1" && cd "$1" && pwd)
route_threads=${NUM_CORES:-2}

# every result, log and report goes under the run folder
flow() {
    threads=$1
    shift
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
        NAIPHASE_ROOT="$root" WORK_HOME="$run" NUM_CORES="$threads" "$@"
}

# Pin access and the detailed router use every thread they get, so the route step
# (global and detailed routing) gets NUM_CORES. The timer and the repair steps are no
# faster with a second thread and spend about half as much CPU again, so the other
# steps get one. The results do not depend on the thread count.
flow 1 cts
flow "$route_threads" route
flow 1 finish
flow 1 run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=naiphase_report

# activity in lock, for the power of the routed block
NUM_CORES=1 "$root/flow/lock_power.sh" "$run"
