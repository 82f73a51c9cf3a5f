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

# ---------------------------------------------------------------- cells
# Pin access costs the router a few seconds for each master and
# orientation, and far more for some. fa_1 took 44 s, a flop 15 s and a
# NAND gate under 1 s in one thread, so adders are left to plain gates and
# these masters are kept out of synthesis and repair. Their place is taken
# by cheaper sizes (and3_2, buf_12, mux4_2).
export ADDER_MAP_FILE :=
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__fa_4 \
    sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfrtp_4 \
    sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_4 \
    sky130_fd_sc_hd__and3_1 sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__a222oi_1

# ---------------------------------------------------------------- floorplan and placement
# Timing-driven and routability-driven placement are off. Every path has
# hundreds of ns of setup slack at 1 MHz, and the global route uses under a
# third of the tracks.
export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# ---------------------------------------------------------------- routing
# The global router reserves more of met1 and met2 than the platform's 0.2,
# because pin access vias and the flops' met1 bars fill them in detailed
# routing. The detailed router reuses the access points of the global
# route stage (-no_pin_access), which are identical and cost 6 CPU minutes
# to compute again. DETAILED_ROUTE_ARGS replaces the flow's own arguments,
# so the seed and iteration limit are repeated here.
export FASTROUTE_TCL       = $(FLOW_SOURCES)/fastroute.tcl
export OR_SEED             = 1
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -no_pin_access
