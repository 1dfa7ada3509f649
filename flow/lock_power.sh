#!/bin/sh
# Power of the routed block in lock: flow/lock_power.sh RUN_FOLDER, after flow/run.sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=$(cd "$1" && pwd)
activity="$run/activity"
netlist="$run/results/asap7/naiphase/base/6_final.v"
mkdir -p "$activity/cells"

# The platform's cell models carry the RVT names, and the LVT cells have the same functions.
for cell in "$FLOW_HOME"/platforms/asap7/verilog/stdcell/asap7sc7p5t_*.v; do
    sed 's/_ASAP7_75t_R\b/_ASAP7_75t_L/g' "$cell" > "$activity/cells/$(basename "$cell")"
done

# routed netlist around the behavioural DCO, zero delay
iverilog -g2012 -s lock_power_tb -o "$activity/lock_power.vvp" \
    "$root/tb/lock_power_tb.sv" "$root/tb/dco_model.sv" "$netlist" "$activity"/cells/*.v \
    > "$activity/iverilog.log" 2>&1
vvp -n "$activity/lock_power.vvp" +vcd="$activity/lock_power.vcd" > "$activity/vvp.log" 2>&1
if ! grep -q "^PASS lock" "$activity/vvp.log"; then
    echo "lock_power_tb did not lock on the routed netlist, see $activity/vvp.log" >&2
    exit 1
fi

make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    NAIPHASE_ROOT="$root" WORK_HOME="$run" LOCK_VCD="$activity/lock_power.vcd" \
    run RUN_SCRIPT="$root/flow/lock_power.tcl" RUN_LOG_NAME_STEM=naiphase_lock_power
rm -f "$activity/lock_power.vcd"
