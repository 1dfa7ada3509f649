# naiphase_ctrl on the stock ORFS asap7 platform; flow/run.sh sets NAIPHASE_ROOT
export PLATFORM           = asap7
export DESIGN_NAME        = naiphase_ctrl
export DESIGN_NICKNAME    = naiphase

export VERILOG_FILES      = $(sort $(wildcard $(NAIPHASE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(NAIPHASE_ROOT)/flow/naiphase_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# LVT cells, synthesis at the slow corner, repair at both
export ASAP7_USE_VT       = LVT
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# No full-adder extraction: the platform's map turns every adder into a ripple chain of FA
# cells, too slow for the half-cycle path, so the adders keep yosys's carry trees instead.
export ADDER_MAP_FILE     =

# floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1
export PLACE_DENSITY      = 0.60

# the worst path is always repaired; the rest of the violating ends are left at 5 %
# to bound the run time
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1
