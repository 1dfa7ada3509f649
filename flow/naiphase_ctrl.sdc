# naiphase_ctrl timing, in ps and fF (asap7)
current_design naiphase_ctrl

# fref
set period 4000
create_clock -name clk -period $period [get_ports clk]

# fref's duty cycle is 45 to 55 %, so either half cycle can be 200 ps shorter than the 2 ns of
# the waveform. Half-cycle paths carry that as inter-edge uncertainty.
set duty_shift 200
set_clock_uncertainty -rise_from clk -fall_to clk -setup $duty_shift
set_clock_uncertainty -fall_from clk -rise_to clk -setup $duty_shift
set_clock_uncertainty -rise_from clk -fall_to clk -hold $duty_shift
set_clock_uncertainty -fall_from clk -rise_to clk -hold $duty_shift

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_load 2.0 [all_outputs]

# TDC read, captured on the falling edge. count_reg settles 0.729 ns after fref at band 0,
# fine 0 at ss, the latest read in the TDC's own bench. The samplers are valid far earlier
# (60 ps) and are given the same delay.
set tdc_valid 729
set tdc_ports [get_ports {s[*] count[*]}]
set_input_delay -clock clk -max $tdc_valid $tdc_ports
set_input_delay -clock clk -min 0 $tdc_ports

# register bus and reset, on fref's rising edge
set bus_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]
set_input_delay -clock clk -max [expr {0.25 * $period}] $bus_ports
set_input_delay -clock clk -min 0 $bus_ports

# DCO codes must reach the DACs within 1 ns of the launching edge, so that the code's own
# delay stays within the DAC's settling budget of one 1 ns time constant.
set code_ports [get_ports {band[*] fine[*] trim[*] dco_en}]
set_output_delay -clock clk -max [expr {$period - 1000}] $code_ports
set_output_delay -clock clk -min 0 $code_ports

# read data and status, sampled on the next rising edge outside
set status_ports [get_ports {reg_rdata[*] locked tracking}]
set_output_delay -clock clk -max [expr {0.25 * $period}] $status_ports
set_output_delay -clock clk -min 0 $status_ports
