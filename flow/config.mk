# ----------------------------------------------------------------
# config.mk    OpenROAD flow settings for column_ctrl
# ----------------------------------------------------------------

FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
REPO_ROOT    := $(patsubst %/,%,$(dir $(FLOW_SOURCES)))
SC_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = column_ctrl
export DESIGN_NICKNAME    = column_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(REPO_ROOT)/rtl/column_ctrl.sv
export SDC_FILE           = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Repair runs at both corners because the flow otherwise repairs only the
# typical library, which leaves hold at the fast corner unfixed. The hold
# margin covers the 5% derate of the sign-off STA, which the flow's own
# repair does not apply.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------- floorplan and routing
# Timing-driven placement is off. It took four times as long as plain
# placement, and every path has hundreds of ns of setup slack at 1 MHz.
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export GPL_TIMING_DRIVEN = 0
export OR_SEED           = 1
