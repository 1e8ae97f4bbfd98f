# ------------------------------------------------------------------------------
# Makefile   HAZLO build, main job and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := hazlo_loop_filter hazlo_cmfb hazlo_comparator hazlo_dac hazlo_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test clean
.NOTPARALLEL:

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem fails now and then without its own folder in HOME
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

clean:
	rm -rf build
