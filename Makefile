# ------------------------------------------------------------------------------
# Makefile   HAZLO build, main job and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := hazlo_loop_filter hazlo_cmfb hazlo_comparator hazlo_dac hazlo_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist main test test-tools signoff clean sine range margin crossings sweep plots solver overload-margin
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
# Layout of the loop filter and its picture
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

layout: build/layout/hazlo_loop_filter.gds

# Magic stops at a Tcl error and still exits 0, so the GDS is removed first
# and looked for afterwards.
build/layout/hazlo_loop_filter.gds: layout/hazlo_loop_filter.tcl
	@mkdir -p $(@D)
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { tail -5 $(@D)/magic.log; echo "Magic wrote no GDS; see $(@D)/magic.log"; exit 1; }

layout-picture: doc/layout_loop_filter.png

doc/layout_loop_filter.png: build/layout/hazlo_loop_filter.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# ------------------------------------------------------------------------------
# Main job: the modulator at +40 nA at the typical corner (density error,
# wake-up and power) with the supply testbench beside it; -40 nA is
# modulator_dc_minus, run by `make test`
# ------------------------------------------------------------------------------

main: netlist layout
	signoff sim signoff/hazlo.toml modulator_dc supply --corner typical -j 2

# ------------------------------------------------------------------------------
# Long runs outside CI, each corner on one thread in parallel
# ------------------------------------------------------------------------------

LONG := signoff sim tb/long.toml

# -3 dBFS at 122.07 Hz for 8292 periods: SNDR, HD2 and HD3 with the bits and
# a spectrum plot in build/long/sine_CORNER.*
sine: netlist
	$(LONG) sine --corner typical,slow,fast -j 3 --out build/long/sine
	@for corner in typical slow fast; do \
	    cp build/long/sine/spec/sine/$$corner/sine.bits build/long/sine_$$corner.bits; \
	    cp build/long/sine/spec/sine/$$corner/sine.png build/long/sine_$$corner.png; \
	done

# Ends of the input range: +-90 nA and a burst of +150 nA, typical and slow
range: netlist
	$(LONG) range burst --corner typical,slow -j 4 --out build/long/range

# Wake-up margin: +39 and +41 nA at every corner, 1100 periods at typical
margin: netlist
	$(LONG) wakeup_margin --corner typical,slow,fast -j 3 --out build/long/margin
	$(LONG) dc_long --corner typical -j 1 --out build/long/dc_long

# Model SNDR from -60 to 0 dBFS at every corner, with the constants measured
# on the extracted loop filter: build/long/sweep_CORNER.csv and .png
sweep: netlist layout
	signoff sim tb/model.toml sweep --corner typical,slow,fast -j 3 --out build/long/sweep
	@for corner in typical slow fast; do \
	    cp build/long/sweep/spec/sweep/$$corner/sweep.csv build/long/sweep_$$corner.csv; \
	    cp build/long/sweep/spec/sweep/$$corner/sweep.png build/long/sweep_$$corner.png; \
	done

# modulator_dc at reltol 1e-5, 1e-6 and 1e-7, reset_release at -40 nA, and
# every modulator testbench of CI at the converged reltol of 1e-6 (offset
# over its 16 seeds at CI's setting and at 1e-6), typical,
# on the extracted loop filter; a 1e-7 run took 69 minutes on a loaded
# machine ("Long runs of the modulator", Section 6)
SOLVER_TOLERANCES := dc_plus_r5 dc_minus_r5 dc_plus_r6 dc_minus_r6 dc_plus_r7 dc_minus_r7
SOLVER_CONVERGED  := reset_release_plus_r6 reset_release_minus_r6 supply_r6 stress_r6

solver: netlist layout
	signoff sim tb/solver.toml $(SOLVER_TOLERANCES) reset_release_minus --corner typical -j 4 \
	    --out build/long/solver
	signoff sim tb/solver.toml $(SOLVER_CONVERGED) --corner typical -j 4 --out build/long/converged
	signoff sim tb/solver.toml offset_share --corner typical --samples 16 -j 4 --out build/long/offset_share

# The overload testbench over 16 mismatch seeds at typical, and with the
# sample node's parasitic raised by half at every corner (note
# overload_detector)
overload-margin:
	signoff sim tb/overload.toml overload --corner typical --samples 16 -j 4 --out build/long/overload_seeds
	signoff sim tb/overload.toml overload_sample --corner typical,slow,fast -j 3 \
	    --out build/long/overload_sample

# Datasheet curves from the last `signoff run` and `make sweep`
plots:
	tclsh tools/datasheet_plots.tcl build/signoff/hazlo build/long doc/figures

# Each block's shortest testbench at the crossings of the ranges, schematic
crossings: netlist
	signoff sim tb/crossings.toml comparator dac bias_steps cmfb_step lag overload supply \
	    --corner fast_low_supply,slow_low_rc,fast_high_rc --schematic -j 3 --out build/long/crossings

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-tools signoff

test-tools:
	tclsh tests/tools.tcl
	tclsh tests/qfg_parasitics.tcl
	tclsh tests/noise.tcl
	tclsh tests/cic.tcl
	tclsh tests/model.tcl

# Both configurations run at once, each on its share of the 8 cores, and
# each prints its log when done. Memory sets the shares as much as cores
# (note ci_memory): a loop_filter or loop_filter_40 run takes about 2 GB, a
# model run up to 2.6 GB and an agreement run, with its two modulators, up
# to 3.5 GB. The agreement and reset_release runs start two ngspice runs
# each, so the machine is loaded past its cores at times. The CI run of
# commit b2a2139 peaked at 16.6 GB with these shares.
JOBS_hazlo             := 6
JOBS_hazlo_loop_filter := 2
export JOBS_hazlo JOBS_hazlo_loop_filter

signoff: netlist layout
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    jobs=$$(printenv JOBS_$$name || echo 4); \
	    signoff run -j $$jobs $$config > build/logs/signoff_$$name.log 2>&1 & \
	    pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "== signoff run signoff/$${entry#*:}.toml"; \
	    cat build/logs/signoff_$${entry#*:}.log; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# CIC decimator: script tests, testbench and flow
# ------------------------------------------------------------------------------

.PHONY: cic flow

cic:
	tclsh tb/cic_bench.tcl

# The flow takes about 3 minutes on 2 cores and builds in build/flow.
flow:
	tclsh flow/cic_flow.tcl
