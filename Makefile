SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dunrail_bias dunrail_ota dunrail_pass dunrail_divider dunrail_cout
BUILD := build/netlist
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist schematics check-schematics sim test tcltest signoff blocks size plots clean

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

# SCHEMATICS
# The .sch files are generated from the device lists beside them and committed.
schematics:
	for cell in $(LEAVES); do tclsh scripts/schematic.tcl xschem/$$cell.tcl > xschem/$$cell.sch || exit 1; done

check-schematics:
	@for cell in $(LEAVES); do \
	  tclsh scripts/schematic.tcl xschem/$$cell.tcl | cmp -s - xschem/$$cell.sch || { echo "xschem/$$cell.sch is stale: run make schematics"; exit 1; }; \
	done; echo "schematics match their device lists"

# SIMULATION
sim: netlist
	signoff sim signoff/dunrail.toml system --corner tt

size:
	tclsh scripts/size.tcl scripts/size.params

# Curves of the datasheet, drawn from the last whole sign-off run (needs gnuplot)
plots:
	tclsh scripts/plots.tcl

# Block benches, by hand: the kit's own binning mode comes from benches/block/.spiceinit
blocks: netlist
	for bench in benches/block/*_tb.sp; do SPICE_USERINIT_DIR=benches/block ngspice -b $$bench || exit 1; done

# TESTS
tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || true
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  TIMEFORMAT="signoff run $$config: %U s user and %S s system CPU, %R s wall"; \
	  time signoff run $$config || exit $$?; \
	done

test: check-schematics tcltest signoff

clean:
	rm -rf build
