# Sign-off figures of the routed block, one section each, read by bench/flow.py
# slow and fast as the flow repaired them, and typical for power
define_corners slow fast typical
foreach {corner libraries} [list slow $::env(SLOW_LIB_FILES) fast $::env(FAST_LIB_FILES) \
                                typical $::env(TC_NLDM_LIB_FILES)] {
  foreach library $libraries {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

proc section { name } {
  puts "== $name"
}

section units
report_units

section clock
foreach clock [all_clocks] {
  puts "[get_name $clock] period [get_property $clock period]"
}

# derates as the timer holds them
section constraints
write_sdc -no_timestamp $::env(REPORTS_DIR)/naiphase_final.sdc
set sdc [open $::env(REPORTS_DIR)/naiphase_final.sdc]
foreach line [split [read $sdc] "\n"] {
  if { [string match "set_timing_derate*" $line] } {
    puts $line
  }
}
close $sdc

foreach corner {slow fast} {
  section "setup $corner"
  puts "worst slack [worst_slack -corner $corner -max]"
  section "hold $corner"
  puts "worst slack [worst_slack -corner $corner -min]"
}

# OpenSTA's default activities, at fref
foreach corner {slow fast typical} {
  section "power $corner"
  report_power -corner $corner -digits 6
}

section end
