# Power of the routed block in lock at the typical corner, from the activity that
# tb/lock_power_tb.sv gives every net of the routed netlist; read by bench/flow.py
foreach library $::env(TC_NLDM_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

puts "== activity"
puts "pins [llength [get_pins -hierarchical *]]"
read_vcd -scope lock_power_tb/dut $::env(LOCK_VCD)

puts "== power lock"
report_power -digits 6

puts "== end"
