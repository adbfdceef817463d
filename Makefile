# betal: netlists, co-simulation library, bench inputs and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := gm gyrator qcell calcell dac bias sense div2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim demo test check clean

all: netlists cosim build/bench/source_noise.spice

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@

# vlnggen exits 0 even when Verilator fails, so the library is checked
cosim: build/cosim/betal_cosim.so

build/cosim/betal_cosim.so: bench/betal_cosim.v rtl/betal_cal.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../bench/betal_cosim.v ../../rtl/betal_cal.sv
	test -f $@

build/bench/source_noise.spice: betal/source_noise.py
	@mkdir -p $(@D)
	$(PYTHON) -m betal.source_noise > $@

demo: all
	signoff sim signoff/betal.toml cal --corner tt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

check: all test
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

clean:
	rm -rf build
