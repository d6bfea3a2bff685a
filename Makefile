# tenor-lband build and runs

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := lna_core rf_io bias_ref trim_dac trim_sense strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

PYTHON ?= python3

.PHONY: all setup netlists rtl test pytest signoff main sweep mismatch clean
all: netlists rtl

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

# tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lna.toml

# the whole circuit at typical
main: setup all
	signoff sim signoff/lna.toml whole --corner tt

clean:
	rm -rf build
