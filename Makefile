# betal: netlists, co-simulation library, bench inputs and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3

CELLS := gm gyrator qcell calcell dac bias sense div2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORE_CELLS := gyrator qcell calcell dac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists cosim layout extraction demo flow test check plots tank-tables records datasheet-tables clean

all: netlists cosim layout extraction build/betal_core.spice build/bench/core_schematic.spice \
	build/bench/source_noise.spice build/bench/offset_design.spice

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}' \
		-o $(abspath $(@D)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@

# The drawn core's schematic: the hand-written level and its leaves
build/betal_core.spice: spice/betal_core.spice $(CORE_CELLS:%=build/xschem/%.spice)
	cat $^ > $@

# Headroom reads device probes, which the extracted core renumbers, so its bench simulates the
# schematic core under names of its own, instance names too, since signoff rewrites probe paths
# through xcore.
build/bench/core_schematic.spice: build/betal_core.spice spice/betal_top.spice
	@mkdir -p $(@D)
	sed -E 's/\<(betal_top|betal_core|gyrator|qcell|calcell|dac)\>/\1_schematic/g; s/^xcore /xcore_schematic /' $^ > $@
	@grep -q '^.subckt betal_top_schematic ' $@

# Magic runs in the build folder, where it writes the cells it generates
layout: build/layout/betal_core.gds

build/layout/betal_core.gds: layout/betal_core.tcl $(CORE_CELLS:%=layout/%.tcl)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/betal_core.tcl > magic.log 2>&1
	test -s $@

# The core as the benches simulate it: Magic's capacitance extraction, fingers merged
extraction: build/extraction/betal_core.spice

build/extraction/betal_core.spice: build/layout/betal_core.gds layout/extract_core.tcl \
		betal/merge_core.py build/betal_core.spice
	rm -rf build/extraction && mkdir -p build/extraction
	cd build/extraction && $(MAGIC) ../../layout/extract_core.tcl > magic.log 2>&1
	$(PYTHON) -m betal.merge_core build/extraction/betal_core.magic.spice build/betal_core.spice \
		--output $@

# vlnggen exits 0 even when Verilator fails, so the library is checked
cosim: build/cosim/betal_cosim.so

build/cosim/betal_cosim.so: bench/betal_cosim.v rtl/betal_cal.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../bench/betal_cosim.v ../../rtl/betal_cal.sv
	test -f $@

build/bench/source_noise.spice: betal/source_noise.py
	@mkdir -p $(@D)
	$(PYTHON) -m betal.source_noise > $@

# Every committed PNG comes from here. The filter bench runs at the four locked corners and the
# cal bench at tt, with the core drawn and extracted, and KLayout draws the core (PYTHON_EXE is
# the Python with its module).
PLOT_CORNERS := tt ss_cold ss_hot ff_cold
FILTER_RUNS := build/signoff/betal.sim.filter/spec/filter
CAL_RUN := build/signoff/betal.sim.cal/spec/cal/tt

plots: records
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@# the plots need the runs, not the rows' verdict; betal.plots fails on a run that is missing
	-signoff sim signoff/betal.toml filter
	-signoff sim signoff/betal.toml cal --corner tt --samples 0
	-signoff sim signoff/betal.toml model --samples 0
	$(PYTHON) -m betal.plots --filter-runs $(FILTER_RUNS) --corners $(PLOT_CORNERS) \
		--filter-png doc/filter_response.png --cal-run $(CAL_RUN) --cal-png doc/calibration_run.png \
		--model-runs $(MODEL_RUNS) --centre-png doc/centre_against_code.png \
		--yield-errors $(RECORDS)/yield_errors.txt --yield-png doc/yield.png \
		--note "core extracted, $$(git rev-parse --short HEAD)"
	$(PYTHON_EXE) -m betal.layout_plot build/layout/betal_core.gds doc/core_layout.png

# The startup bench judges the calibration offset against the same d that sets TARGET
build/bench/offset_design.spice: rtl/betal_cal.sv
	@mkdir -p $(@D)
	sed -n 's/.*OFFSET_DESIGN_PPM *= *\(-\{0,1\}[0-9]\{1,\}\),.*/.param offset_design_pct = \1e-4/p' $< > $@
	@grep -q '^.param offset_design_pct = -\{0,1\}[0-9]' $@

# Calibration tank of the model at each locked corner, for the logic bench. A missed model row
# stops the target, and each table is read back before it is copied.
TANK_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_RUNS := build/signoff/betal.sim.model/spec/model

tank-tables: all
	@mkdir -p bench/tank_tables
	@set -e; for corner in $(TANK_CORNERS); do \
		rm -f $(MODEL_RUNS)/$$corner/tank_table.txt; \
		signoff sim signoff/betal.toml model --corner $$corner; \
		$(PYTHON) -c 'import sys; from betal.model import read_tank_table; read_tank_table(sys.argv[1])' \
			$(MODEL_RUNS)/$$corner/tank_table.txt; \
		cp $(MODEL_RUNS)/$$corner/tank_table.txt bench/tank_tables/$$corner.txt; \
	done

# Model records, too long for CI: yield over mismatch draws with the spreads of the model and
# startup benches' seeded samples, drift after a cold or hot calibration, and the model's noise
# figure beside the noise bench's. Each signoff sim empties its bench's runs, so they are copied
# out first; the rows' verdict is not the records' business, and betal.records fails on a
# missing run.
RECORDS := build/records
RECORD_SAMPLES := 30
OFFSET_SAMPLES := 10
DRIFT_TEMPERATURES := -40,-10,27,55,85

records: all
	rm -rf $(RECORDS) && mkdir -p $(RECORDS)
	-signoff sim signoff/betal.toml model --corner tt --samples $(RECORD_SAMPLES)
	cp -r $(MODEL_RUNS) $(RECORDS)/model_samples
	cp -r build/signoff/betal.sim.model/spice $(RECORDS)/spice
	-signoff sim signoff/betal.toml model --corner tt --samples 0 --at temp=$(DRIFT_TEMPERATURES)
	cp -r $(MODEL_RUNS) $(RECORDS)/model_temperature
	-signoff sim signoff/betal.toml startup --corner tt --samples $(OFFSET_SAMPLES)
	cp -r build/signoff/betal.sim.startup/spec/startup $(RECORDS)/startup_samples
	-signoff sim signoff/betal.toml noise --corner tt
	cp -r build/signoff/betal.sim.noise/spec/noise/tt $(RECORDS)/noise_tt
	SPICE_USERINIT_DIR=$(abspath $(RECORDS)/spice) $(PYTHON) -m betal.model_noise \
		$(RECORDS)/model_samples/tt > $(RECORDS)/noise.txt
	$(PYTHON) -m betal.records --nominal $(RECORDS)/model_samples/tt \
		--samples $(RECORDS)/model_samples/tt_sample_* \
		--offsets $(RECORDS)/startup_samples/tt_sample_* \
		--temperatures $(RECORDS)/model_temperature/tt_temp_* \
		--noise-bench $(RECORDS)/noise_tt --model-noise $(RECORDS)/model_samples/tt \
		--errors $(RECORDS)/yield_errors.txt --json $(RECORDS)/records.json > $(RECORDS)/records.txt
	cat $(RECORDS)/noise.txt $(RECORDS)/records.txt

# The datasheet's two generated tables, from the last `make check` and `make records`, each named
# by the run that made it (RESULTS_RUN and RECORDS_RUN, in words)
datasheet-tables:
	test -n "$(RESULTS_RUN)" && test -n "$(RECORDS_RUN)"
	$(PYTHON) -m betal.datasheet_tables results build/signoff/betal/spec/values.csv \
		signoff/betal.toml --run "$(RESULTS_RUN)" > doc/results.rst
	$(PYTHON) -m betal.datasheet_tables records $(RECORDS)/records.json \
		--run "$(RECORDS_RUN)" > doc/records.rst

demo: all
	signoff sim signoff/betal.toml cal --corner tt

# The flow bench's own script, outside signoff: the flow in build/flow, then its netlist in Icarus
flow:
	$(PYTHON) -m betal.flow

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

check: all test
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

clean:
	rm -rf build
