# ----------------------------------------------------------------------------
# config.mk            Stock flow settings of the control logic
# ----------------------------------------------------------------------------
export DESIGN_NAME        = pll_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pll_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's adder cells chain into a ripple carry that misses 16 ns at the
# slow corner, so ABC maps the arithmetic instead.
export ADDER_MAP_FILE     :=

# Corners
# Slow is ss_n40C_1v60 rather than ss_100C_1v60: at 1.60 V the cold corner is
# the slower one (dfrtp_1 and nand2_1 about 4% and 25% slower). The kit serves
# no 1.62 V view. Fast is ff_n40C_1v95.
KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired at the fast corner with 0.2 ns to spare, which covers the
# slow corner's larger skew between clk_ref and clk_logic.
export HOLD_SLACK_MARGIN  = 0.2

# Hooks
export PRE_CTS_TCL           = $(PROJECT_ROOT)/flow/crossing_buffers.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# Floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
