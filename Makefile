# ============================================================================
# Makefile -- Ribit build, simulation and sign-off
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
PDK_ROOT ?= /opt/pdk
BUILD   := build
RTL     := $(wildcard rtl/*.sv)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR ?= /tmp

.PHONY: all deps tables sizing rtl netlist build layout flow sim test pytest signoff clean

all: build

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Device tables and sizing
# ----------------------------------------------------------------------------

tables: deps
	$(PYTHON) -m ribit.tables

sizing: tables
	$(PYTHON) -m ribit.sizing
	$(PYTHON) -m ribit.sizing_osc

# ----------------------------------------------------------------------------
# Logic: Icarus image for d_cosim, kit-cell netlist for the power bench
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/ribit_ctrl.vvp

$(BUILD)/rtl/ribit_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s ribit_ctrl -o $@ $(RTL)

netlist: $(BUILD)/syn/ribit_ctrl_cells.sp

# Yosys scripts expand no environment variables, so the Liberty is linked.
$(BUILD)/syn/ribit_ctrl.json: $(RTL) syn/ribit_ctrl.ys
	mkdir -p $(dir $@)
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(BUILD)/syn/stdcell_typ.lib
	yosys -q -l $(BUILD)/syn/yosys.log -s syn/ribit_ctrl.ys

$(BUILD)/syn/ribit_ctrl_cells.sp: $(BUILD)/syn/ribit_ctrl.json ribit/cellnet.py
	$(PYTHON) -m ribit.cellnet $< $@

build: deps rtl netlist

# ----------------------------------------------------------------------------
# Core layout from the kit's PCells
# ----------------------------------------------------------------------------

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes and deletes preprocessed modules under
# TMPDIR with fixed names, so two layouts built at once (the sign-off's fault
# copies) race for them; each build gets a temporary folder of its own.
layout:
	mkdir -p $(BUILD)/layout/tmp
	TMPDIR=$(abspath $(BUILD)/layout/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/ribit_core.py

# ----------------------------------------------------------------------------
# Logic through the kit's OpenROAD flow, into build/flow
# ----------------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow

flow:
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) -m ribit.flow_bench

# ----------------------------------------------------------------------------
# Whole sensor at one corner
# ----------------------------------------------------------------------------

sim: build layout
	signoff sim signoff/ribit.toml top --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: build tables pytest signoff

clean:
	rm -rf $(BUILD)
