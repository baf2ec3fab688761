SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dunrail_bias dunrail_ota dunrail_pass dunrail_divider dunrail_cout
BUILD := build/netlist
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist layout layout-plot sim test tcltest signoff blocks size plots crossings model clean

all: netlist

# NETLISTS
# xschem comments out the .subckt line of its top cell; the leaves are subcircuits here.
netlist: $(LEAVES:%=$(BUILD)/%.spice) $(BUILD)/dunrail_core.spice

$(BUILD)/%.spice: xschem/%.sch
	@mkdir -p $(BUILD) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(BUILD) $<
	@test -s $@
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@

$(BUILD)/dunrail_core.spice: spice/dunrail_core.spice $(BUILD)/dunrail_bias.spice $(BUILD)/dunrail_ota.spice
	cat $^ > $@

# LAYOUT
# Each drawn block has its Magic script, which keeps its generated device cells in build/layout/NAME/
# and writes build/layout/NAME.gds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds) build/layout/dunrail.lef build/merged/dunrail_pass.spice

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* $@
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep -q '^$*:' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

# The pass cell as the whole regulator's benches simulate it: Magic's extraction with MP's parallel fingers
# merged, which signoff matches against the schematic before any bench runs it.
build/merged/%.spice: build/layout/%.gds scripts/extract_merged.tcl
	@mkdir -p build/merged
	CELL=$* OUT=$@ $(MAGIC) scripts/extract_merged.tcl < /dev/null > build/merged/$*.log 2>&1 || { tail -20 build/merged/$*.log; exit 1; }
	@grep -q '^$*:' build/merged/$*.log || { tail -20 build/merged/$*.log; exit 1; }

# The macro places the leaves' GDS and writes its LEF beside its own.
build/layout/dunrail.gds: build/layout/dunrail_core.gds build/layout/dunrail_pass.gds \
                          build/layout/dunrail_divider.gds build/layout/dunrail_cout.gds
build/layout/dunrail.lef: build/layout/dunrail.gds
	@test -s $@

# The datasheet's pictures of the core and of the macro, from the GDS
layout-plot: build/layout/dunrail_core.gds build/layout/dunrail.gds
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/dunrail_core.gds doc/plots/layout.png 900
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/dunrail.gds doc/plots/layout_macro.png 700

# SIMULATION
sim: netlist
	signoff sim signoff/dunrail.toml system --corner tt

size:
	tclsh scripts/size.tcl scripts/size.params

# CURVES
# The datasheet's curves, never in CI: single benches at tt with the core extracted, then gnuplot. The runs
# stay under build/signoff/plots_*, and only the pictures in doc/plots are committed.
PLOTS_OUT ?= build/signoff
PLOTS_JOBS ?= 2

plots: netlist layout
	@command -v gnuplot > /dev/null || { echo "make plots needs gnuplot (Debian package gnuplot-nox)"; exit 1; }
	signoff sim benches/plots.toml load_step line_step load_sweep line_sweep supply_rejection mode_change startup \
	  --corner tt --at fast=0,1 -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/plots_modes
	signoff sim benches/plots.toml quiescent_temperature --corner tt --at temp=-40,-10,27,55,85 \
	  -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/plots_quiescent
	signoff sim signoff/dunrail.toml stability --corner tt -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/plots_stability
	signoff sim signoff/dunrail.toml system --corner tt -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/plots_system
	signoff sim benches/plots.toml model --corner tt,ss_cold,ff_hot -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/plots_model
	tclsh scripts/plots.tcl $(PLOTS_OUT)

# Block benches, by hand: the kit's own binning mode comes from benches/block/.spiceinit
blocks: netlist
	for bench in benches/block/*_tb.sp; do SPICE_USERINIT_DIR=benches/block ngspice -b $$bench || exit 1; done

# CROSSINGS
# Once before the corners are closed, never in CI: the shortest bench of each block at the crossings of the
# ranges, judged by the locked rows. Each entry is CORNER:VIN:TEMP. A missed row or a run that gives no value
# makes the target fail after every run is done; build/crossings/ keeps the logs and CROSSINGS_OUT the runs.
CROSSINGS_OUT ?= build/signoff/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS := ss_hot_low:1.5:85 ss_hot_high:1.98:85 ff_cold_low:1.5:-40 ff_cold_high:1.98:-40 \
             ff_hot_low:1.5:85 ss_cold_rc_low:1.5:-40 ff_hot_rc_high:1.98:85 \
             sf_cold_low:1.5:-40 sf_cold_high:1.98:-40 sf_hot_low:1.5:85 sf_hot_high:1.98:85 \
             fs_cold_low:1.5:-40 fs_cold_high:1.98:-40 fs_hot_low:1.5:85 fs_hot_high:1.98:85
empty :=
space := $(empty) $(empty)
comma := ,
CROSSING_CORNERS = $(subst $(space),$(comma),$(strip $(foreach entry,$(CROSSINGS),$(word 1,$(subst :, ,$(entry))))))

crossings: netlist
	@mkdir -p build/crossings
	@status=0; \
	run() { name=$$1; shift; echo "signoff sim benches/crossings.toml $$* -j $(CROSSINGS_JOBS)" | tee build/crossings/$$name.log; \
	  signoff sim benches/crossings.toml "$$@" -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$$name 2>&1 | tee -a build/crossings/$$name.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; }; \
	run core_startup core_startup --corner $(CROSSING_CORNERS); \
	run psrr psrr --corner $(CROSSING_CORNERS); \
	run stability_fast stability --corner $(CROSSING_CORNERS) --at fast=1 --at iload=10m; \
	run stability_lp stability --corner $(CROSSING_CORNERS) --at fast=0 --at iload=1m; \
	for entry in $(CROSSINGS); do \
	  set -- $$(echo $$entry | tr : ' '); \
	  run regulation_$$1 regulation --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0; \
	done; \
	exit $$status

# MODEL
# The real-number model, for Icarus. The model bench compiles its own copy in each run folder.
model: build/model/dunrail.vvp

build/model/dunrail.vvp: model/dunrail.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $<

# TESTS
tcltest:
	tclsh tests/all.tcl

# The configurations run side by side, because the core's DRC, LVS and extraction use one core each while
# the benches of the other fill the rest. Each log is printed whole once its run ends.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Jobs of each run, one where none is given. At signoff's default of one job per core the six runs side by
# side ran out of 24 GB, because one run of the core's start-up bench holds 1.5 GB. These counts allow at
# most 13 simulations at once.
SIGNOFF_JOBS := dunrail:6 dunrail_core:2 dunrail_macro:2

signoff: netlist layout
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || true
	@mkdir -p build/logs
	@pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=1; for entry in $(SIGNOFF_JOBS); do [ "$${entry%%:*}" = "$$name" ] && jobs=$${entry#*:}; done; \
	  ( TIMEFORMAT="signoff run $$config -j $$jobs: %U s user and %S s system CPU, %R s wall"; \
	    time signoff run $$config -j $$jobs ) > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "CPU time of each sign-off run:"; grep -h '^signoff run ' build/logs/*.log; \
	exit $$status

test: tcltest signoff

clean:
	rm -rf build
