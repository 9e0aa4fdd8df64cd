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

# a small block: some 5,500 cells and 964 tie cells (958 registers) on a 51 um square, 39 % of its core in cells
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
# cells kept a site apart: pin access, run before global and again before detailed routing, then takes
# 0.8 CPU-minutes a run, was 4.4 with cells abutted (four threads); routing's first pass leaves as many
# violations either way (1,343 and 1,546), since they are not from congestion (M2 and M3 a quarter used)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# density from the padded cells' even spread (0.59) plus a tenth of the rest: the flow's own lower bound
export PLACE_DENSITY_LB_ADDON = 0.1

# hold repaired with 10 ps to spare, at both corners
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# the per-corner worst slacks, written beside the flow's final report
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corners.tcl
