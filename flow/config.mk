# munodt_logic through the asap7 platform of the stock OpenROAD flow. Run by flow/run, which sets
# FLOW_ROOT (this project's root) and WORK_HOME (build/flow).
export PLATFORM          = asap7
export DESIGN_NAME       = munodt_logic
export DESIGN_NICKNAME   = munodt_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES     = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SDC_FILE          = $(FLOW_ROOT)/flow/constraint.sdc

# synthesis maps to the slow library; the flow then times and repairs at both corners
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# a small block: some 3,000 cells (492 registers) on a 37 um square, 44 % of its core in cells
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# hold repaired with 10 ps to spare, at both corners
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# the per-corner worst slacks, written beside the flow's final report
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corners.tcl
