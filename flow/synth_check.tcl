# Setup at the slow corner on the synthesised netlist, with no wires and an ideal clock
foreach library [glob $::env(FLOW_HOME)/platforms/asap7/lib/NLDM/asap7sc7p5t_{AO,INVBUF,OA,SEQ,SIMPLE}_LVT_SS_*] {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design naiphase_ctrl
read_sdc $::env(SDC_FILE)

report_checks -path_delay max -format full -digits 0 -fields {net}
report_checks -path_delay max -group_path_count 2000 -endpoint_path_count 1 -format end -digits 0
report_worst_slack -max -digits 0
