# ==============================================================================
# config.mk -- stock ASAP7 flow settings for rx_logic
# ==============================================================================
# FLOW_INPUTS is the run folder's copy of flow/ and rtl/, set by flow/run.sh.

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_INPUTS)/rtl/rx_pkg.sv \
                            $(sort $(filter-out %/rx_pkg.sv,$(wildcard $(FLOW_INPUTS)/rtl/*.sv)))
export SDC_FILE           = $(FLOW_INPUTS)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Synthesis maps at the slow corner, which the platform leaves at fast.
# Repair and the final reports then see both corners in one session.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# No adder map: the platform's map turns every sum and counter into a ripple
# chain of full and half adders, which ABC cannot restructure and which was
# twice the clk_logic period at the slow corner. Without it the prefix adders
# reach ABC as gates.
export ADDER_MAP_FILE     =

# Low-threshold cells. With regular ones the longest paths (offset search,
# loop filter) were 0.32 ns over at the slow corner before placement, and
# 0.10 ns under with these.
export ASAP7_USE_VT       = LVT

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 50
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Timing repair (ps)
# ------------------------------------------------------------------------------
# Routing took about 17 ps of the setup margin from the register read path
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN  = 20

# ------------------------------------------------------------------------------
# Final per-corner report
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_INPUTS)/corner_report.tcl
