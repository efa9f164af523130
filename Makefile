# nostrobeclock build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build
NETDIR := $(BUILD)/netlist
BLOCKS := nbc_bias nbc_dco nbc_div4 nbc_tspc78 nbc_pfd nbc_tdc nbc_refrx nbc_drv

LEAF_SCH := $(wildcard sch/*.sch)
LEAF_NET := $(patsubst sch/%.sch,$(NETDIR)/leaf/%.spice,$(LEAF_SCH))

.PHONY: all setup netlists lvs-netlists layout layout-plot rtl test loop loop-full timing dco-temp dco-soa logic-bench flow model-example model-params model-lock clean
all: netlists rtl layout

netlists: $(LEAF_NET) $(foreach b,$(BLOCKS),$(NETDIR)/$(b).spice)

# xschem writes the top subcircuit commented out; uncomment it and drop .end.
# An empty HOME makes xschem exit 1 without a netlist unless ~/.xschem exists.
$(NETDIR)/leaf/%.spice: sch/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem-out "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(BUILD)/xschem-out) $< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(BUILD)/xschem-out/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $< has no subcircuit $*"; exit 1; }

# A block is either one leaf schematic of its own name, or spice/BLOCK.spice
# above the leaf schematics named BLOCK_*.
$(NETDIR)/%.spice: $(LEAF_NET) $(wildcard spice/*.spice)
	@mkdir -p $(@D)
	@if [ -f sch/$*.sch ]; then cp $(NETDIR)/leaf/$*.spice $@; \
	elif [ -f spice/$*.spice ]; then \
	  { echo "* $* with its leaf cells, joined by make"; \
	    for f in $(NETDIR)/leaf/$*_*.spice; do [ -f "$$f" ] && cat "$$f"; done; \
	    cat spice/$*.spice; } > $@; \
	else echo "no schematic or SPICE file for block $*"; exit 1; fi

# LVS schematics: the leaf netlists without their estimated wire loads
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/nbc_*.tcl))

lvs-netlists: $(foreach c,$(LAYOUT_CELLS),$(NETDIR)/lvs/$(c).spice)

$(NETDIR)/lvs/%.spice: $(NETDIR)/leaf/%.spice
	@mkdir -p $(@D)
	sed '/ cparasitic /d' $< > $@

# the top cell's LVS schematic: its joined netlist, leaf cells included, without wire loads
$(NETDIR)/lvs/nbc_div4.spice: $(NETDIR)/nbc_div4.spice
	@mkdir -p $(@D)
	sed '/ cparasitic /d' $< > $@

# Drawn cells: Magic places the kit's devices and the wires, then KLayout adds the EXTBlock
# that Magic leaves off its rppd resistors.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_DIR := $(BUILD)/layout

layout: $(foreach c,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(c).gds) lvs-netlists

$(LAYOUT_DIR)/kit/npn13G2.gds: layout/npn_cells.py
	@mkdir -p $(@D)
	klayout -zz -r $< -rd out=$(@D)

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/devices.tcl layout/extblock.py $(LAYOUT_DIR)/kit/npn13G2.gds
	@rm -f $@
	LAYOUT_BUILD=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(LAYOUT_DIR)/$*.log 2>&1
	@if grep -q '^Error' $(LAYOUT_DIR)/$*.log || [ ! -f $@ ]; then grep -i -A3 error $(LAYOUT_DIR)/$*.log; echo "Magic did not draw $*"; rm -f $@; exit 1; fi
	@grep '^$*:' $(LAYOUT_DIR)/$*.log
	klayout -zz -r layout/extblock.py -rd gds=$@

$(LAYOUT_DIR)/nbc_div4_latch.gds $(LAYOUT_DIR)/nbc_div4_latch2.gds: layout/cml_latch.tcl

# the top places the built leaf cells
$(LAYOUT_DIR)/nbc_div4.gds: $(filter-out $(LAYOUT_DIR)/nbc_div4.gds,$(foreach c,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(c).gds))

# the committed picture of the drawn divider
layout-plot: layout
	klayout -zz -r layout/plot.py -rd cells="nbc_div4" -rd gds_dir=$(LAYOUT_DIR) -rd png=doc/plots/layout_div4.png

RTL := $(wildcard rtl/*.sv)

rtl: $(BUILD)/rtl/nbc_logic_cosim.vvp

$(BUILD)/rtl/nbc_logic_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s nbc_logic_cosim -o $@ $(RTL)

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy scipy matplotlib "cocotb>=2.1" setuptools wheel

test: netlists rtl
	$(PYTHON) -m pytest -q tests

# closed loop at typical, outside signoff, with its lock transient plot
loop: netlists rtl
	$(PYTHON) bench/loop.py --corner tt --plot doc/plots/lock_transient_tt.png

# the whole transistor deck from a phase error, CYCLES reference cycles (long, outside CI)
CYCLES ?= 40
loop-full: netlists rtl
	$(PYTHON) bench/loop.py --corner tt --full $(CYCLES)

# first evidence for the DCO over temperature and device voltages
dco-temp: netlists
	$(PYTHON) bench/dco_temp.py --band 10 --band 16

dco-soa: netlists
	$(PYTHON) bench/dco_soa.py

# self-checking logic bench around the model, and the reset test (Icarus)
logic-bench: rtl
	$(PYTHON) bench/logic_bench.py --workdir $(BUILD)/logic-bench

# the logic through the stock OpenROAD flow, with its slack, violations, area and power
flow:
	$(PYTHON) bench/flow.py --workdir $(BUILD)/flow

# the model on its example parameters, as the SoC team runs it
model-example:
	cd model && $(PYTHON) -m nbc_model ../tests/cases/model_example.json --workdir ../$(BUILD)/model/example

# The package's parameter files, one a corner, from the model bench's block measurements on
# transistors (with the extracted divider). Long: several CPU-minutes a corner, outside CI.
# signoff sim exits 1 whenever a row of the bench is missed (soa), so the copy step checks that
# the bench wrote its parameter file in the emptied run folder instead.
MODEL_CORNERS := tt slow fast
model-params: netlists rtl layout
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/nostrobeclock.toml model --corner $$corner --out $(BUILD)/model-params/$$corner; \
	  $(PYTHON) bench/model_params.py --corner $$corner \
	    $(BUILD)/model-params/$$corner/spec/model/$$corner/params.json model/nbc_model/params/$$corner.json || exit 1; \
	done

# lock from reset on the packaged typical parameters, the datasheet's plot
model-lock:
	PYTHONPATH=model $(PYTHON) model/examples/lock_from_reset.py tt --workdir $(BUILD)/model/lock_tt --plot doc/plots/lock_from_reset_tt.png

clean:
	rm -rf $(BUILD)
