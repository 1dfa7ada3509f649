#!/bin/sh
# Synthesis only, then the slow corner's setup slack of the unplaced netlist: flow/synth_check.sh RUN_FOLDER
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "$1" && cd "$1" && pwd)

make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    NAIPHASE_ROOT="$root" WORK_HOME="$run" NUM_CORES=1 synth
NETLIST="$run/results/asap7/naiphase/base/1_2_yosys.v" SDC_FILE="$root/flow/naiphase_ctrl.sdc" \
    sta -no_init -exit "$root/flow/synth_check.tcl"
