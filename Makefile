# tenor-lband build and runs

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

CELLS := lna_core rep_reg rf_io bias_ref trim_dac trim_sense strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

PYTHON ?= python3
# a Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: all setup netlists rtl cal test pytest signoff main sweep mismatch trim flow model records plots clean tolerance trim_mismatch
all: netlists rtl layout cal

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# schematic netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@"; exit 1; }

# calibration logic as kit cells
rtl: build/rtl/lna_cal.spice

build/rtl/lna_cal.v: rtl/lna_cal.sv flow/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c flow/synth.tcl

build/rtl/lna_cal.spice: build/rtl/lna_cal.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $@

# tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lna_core.toml
	signoff run signoff/lna_crossings.toml
	signoff run signoff/lna.toml

# design runs outside CI, recorded in doc/design_notes.md
sweep: build/xschem/lna_core.spice build/xschem/rf_io.spice
	$(PYTHON) scripts/rf_sweep.py --jobs 2

mismatch: build/xschem/lna_core.spice build/xschem/rf_io.spice
	$(PYTHON) scripts/replica_mc.py

# static trims with mismatch on the extracted core, 200 seeds a corner, tables in build/trim_mismatch
trim_mismatch: netlists layout
	$(PYTHON) scripts/trim_mismatch.py

# board parts off their values one at a time, table in build/tolerance/table.md;
# TOLERANCE_OPTIONS=--schematic takes lna_core's schematic in place of its extraction
TOLERANCE_OPTIONS ?=
tolerance: $(NETLISTS)
	$(PYTHON) scripts/board_tolerance.py $(TOLERANCE_OPTIONS)

# the whole circuit at typical
main: setup all
	signoff sim signoff/lna.toml whole --corner tt

# behavioural model
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# the 64 codes, Ls's DC drop and the strongarm on REP, tables in build/trim_runs
trim: netlists layout
	$(PYTHON) scripts/trim_runs.py

# model records and datasheet figures, from a whole sign-off run's outputs
records:
	$(PYTHON) scripts/model_records.py

plots: records
	$(PYTHON) scripts/datasheet_plots.py

# lna_cal through the stock OpenROAD flow
flow:
	bash flow/run_flow.sh

# the routed lna_cal as a drawn cell: its layout, and the netlist that LVS holds it to, with the
# port order of the synthesised one
CAL_FLOW := build/flow/results/sky130hd/lna_cal/base
CAL_PORTS := CLK RST_N CMP CMP_CLK DONE BYPASS PRECHARGE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
cal: build/cal/lna_cal.gds build/cal/lna_cal.spice

build/cal/flow.done: rtl/lna_cal.sv flow/config.mk flow/lna_cal.sdc flow/run_flow.sh
	bash flow/run_flow.sh
	@mkdir -p build/cal
	touch $@

build/cal/lna_cal.gds: build/cal/flow.done layout/lna_cal_gds.py
	$(PYTHON_EXE) layout/lna_cal_gds.py $(CAL_FLOW)/6_final.gds $@

build/cal/lna_cal.spice: build/cal/flow.done scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $(CAL_FLOW)/6_final.v $@ --ports "$(CAL_PORTS)"

clean:
	rm -rf build

# lna_core layout from its Magic script
.PHONY: layout
layout: build/layout/lna_core.gds

# Magic reads a cell that is already on disk instead of drawing it anew, so start empty
build/layout/lna_core.gds: layout/lna_core.tcl
	rm -rf build/layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  ../../layout/lna_core.tcl < /dev/null > lna_core.log 2>&1
	@test -s $@ || { cat build/layout/lna_core.log; echo "no $@"; exit 1; }
