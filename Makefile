# ----------------------------------------------------------------
# Makefile    dome-spike build, main job and tests
# ----------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD     := build
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS   := $(wildcard signoff/*.toml)

.PHONY: all setup netlists rtl layout layout-plot flow flow-plot main test signoff crossings clean

all: netlists rtl layout

# ---------------------------------------------------------------- python packages
setup:
	@$(PYTHON) -c 'import pytest, matplotlib' 2>/dev/null || \
	    $(PYTHON) -m pip install -q pytest matplotlib

# ---------------------------------------------------------------- schematics
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) --netlist_filename $(@F) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# ---------------------------------------------------------------- controller
# The column benches run column_ctrl through d_cosim as a verilated shared
# object. The shim orders ports by width, and the rig expects din, dout_a,
# dout_b, dout_c in that order, so the build checks it. The trim bench has
# its own shim with one input and one output vector, checked the same way.
COSIM      := $(BUILD)/cosim/column_ctrl_cosim.so
TRIM_COSIM := $(BUILD)/cosim_trim/trim_ctrl_cosim.so

rtl: $(COSIM) $(TRIM_COSIM)

$(COSIM): rtl/column_ctrl.sv benches/column_ctrl_cosim.v
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b vlnggen ../../benches/column_ctrl_cosim.v ../../rtl/column_ctrl.sv >vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@grep -o 'VL_[A-Z0-9]*(&[a-z_]*' $(@D)/column_ctrl_cosim_obj_dir/Vlng.h | tr '\n' ' ' \
	    | grep -q 'VL_IN(&din VL_OUT(&dout_a VL_OUT(&dout_b VL_OUT(&dout_c' \
	    || { echo "column_ctrl_cosim: unexpected port order in Vlng.h"; exit 1; }
	@test -s $@

$(TRIM_COSIM): rtl/column_ctrl.sv benches/trim_ctrl_cosim.v
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b vlnggen ../../benches/trim_ctrl_cosim.v ../../rtl/column_ctrl.sv >vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@grep -o 'VL_[A-Z0-9]*(&[a-z_]*' $(@D)/trim_ctrl_cosim_obj_dir/Vlng.h | tr '\n' ' ' \
	    | grep -q 'VL_IN8(&din VL_OUT16(&dout ' \
	    || { echo "trim_ctrl_cosim: unexpected port order in Vlng.h"; exit 1; }
	@test -s $@

# ---------------------------------------------------------------- layout
# Magic draws the pixel from layout/pixel.tcl; signoff checks and extracts
# the GDS. The picture in doc/ is remade by hand with `make layout-plot`.
LAYOUT     := $(BUILD)/layout/pixel.gds
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: $(LAYOUT)

$(LAYOUT): layout/pixel.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pixel.tcl </dev/null >pixel.log 2>&1 \
	    || { cat pixel.log; exit 1; }
	@grep "^pixel:" $(@D)/pixel.log
	@test -s $@ || { tail -20 $(@D)/pixel.log; echo "magic wrote no pixel.gds"; exit 1; }

layout-plot: $(LAYOUT)
	$(KLAYOUT_PY) doc/plot_layout.py $(LAYOUT) doc/pixel_layout.png

# ---------------------------------------------------------------- controller flow
# The stock OpenROAD flow on column_ctrl, outside `all` because it takes
# minutes. Its picture in doc/ is remade by hand with `make flow-plot`.
FLOW_WORK := $(BUILD)/flow

flow:
	bash flow/run.sh $(FLOW_WORK)

flow-plot:
	$(PYTHON) flow/picture.py $(FLOW_WORK) doc/column_ctrl_layout.png

# ---------------------------------------------------------------- main job
# One frame of the whole column at the typical corner, and its plot.
main: all setup
	signoff sim signoff/dome_spike.toml column --corner tt --out $(BUILD)/main
	$(PYTHON) doc/plot_frame.py $(BUILD)/main doc/column_frame_tt.png 'make main'

# ---------------------------------------------------------------- sign-off and tests
signoff: all
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

.SECONDEXPANSION:

# ---------------------------------------------------------------- crossed corners
# Each block's shortest bench once at every crossed corner, outside CI. One
# signoff run at a time, so `make -k -j2 crossings` keeps to two cores and
# still runs the other benches when one fails.
CROSSINGS        := crossings/crossings.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ff_hot_high fs_hot_high fs_hot_low sf_cold_low tt_rc_high tt_rc_low
CROSSING_BENCHES := ladder stability delay harvest comparator_noise
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(corner)/$(bench)/spec/values.csv)) \
                    $(BUILD)/crossings/ff_hot_high/trim/spec/values.csv

crossings: $(CROSSING_RUNS)

$(BUILD)/crossings/%/spec/values.csv: $(CROSSINGS) $(NETLISTS) $(LAYOUT) $(COSIM) $(TRIM_COSIM) $$(wildcard benches/$$(notdir $$*).sp)
	@mkdir -p $(BUILD)/crossings
	signoff sim $(CROSSINGS) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 \
	    --out $(BUILD)/crossings/$* >$(BUILD)/crossings/$(subst /,_,$*).log 2>&1 \
	    || { tail -20 $(BUILD)/crossings/$(subst /,_,$*).log; exit 1; }
	@test -s $@ || { echo "$* printed no values"; exit 1; }

test: all setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
