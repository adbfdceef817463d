# betal: netlists, co-simulation library, bench inputs and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := gm gyrator qcell calcell dac bias sense div2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim demo test check plots clean

all: netlists cosim build/bench/source_noise.spice build/bench/offset_design.spice

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}' \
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

# Every committed PNG comes from here. The filter bench runs at the four locked corners on the
# schematic.
PLOT_CORNERS := tt ss_cold ss_hot ff_cold
FILTER_RUNS := build/signoff/betal.sim.filter/spec/filter

plots: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/betal.toml filter
	$(PYTHON) -m betal.plots --filter-runs $(FILTER_RUNS) --corners $(PLOT_CORNERS) \
		--filter-png doc/filter_response.png \
		--note "filter bench, Q code 4 at the trim code, schematic, $$(git rev-parse --short HEAD)"

# The startup bench judges the calibration offset against the same d that sets TARGET
build/bench/offset_design.spice: rtl/betal_cal.sv
	@mkdir -p $(@D)
	sed -n 's/.*OFFSET_DESIGN_PPM *= *\(-\{0,1\}[0-9]\{1,\}\),.*/.param offset_design_pct = \1e-4/p' $< > $@
	@grep -q '^.param offset_design_pct = -\{0,1\}[0-9]' $@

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
