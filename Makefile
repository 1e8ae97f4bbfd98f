# ------------------------------------------------------------------------------
# Makefile   HAZLO build, main job and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := hazlo_loop_filter hazlo_cmfb hazlo_comparator hazlo_dac hazlo_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist main test test-tools signoff clean
.NOTPARALLEL:

all: main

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

# ------------------------------------------------------------------------------
# Main job: the modulator at +40 nA (and -40 nA) at the typical corner
# ------------------------------------------------------------------------------

main: netlist
	signoff sim signoff/hazlo.toml modulator_dc --corner typical
	signoff sim signoff/hazlo.toml supply --corner typical

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-tools signoff

test-tools:
	tclsh tests/tools.tcl

signoff: netlist
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
