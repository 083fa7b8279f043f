PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SOURCES := $(shell find elbin -name '*.py') $(wildcard cells/*.spice)

.PHONY: all env gds netlist lef datasheet input-check layout-check sizing sizing-check sizing-search chosen-check chosen-tables chosen-tables-check bench-params signoff signoff-primitives signoff-synapse signoff-neuron monte-carlo model veriloga veriloga-check test pytest pending clean

all: veriloga signoff input-check datasheet

# PYTHON ENVIRONMENT
env: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LAYOUT
gds: build/gds/.done
build/gds/.done: $(VENV)/.done $(SOURCES) elbin/sizing/chosen.toml
	rm -rf build/gds
	$(PY) -m elbin.cells build/gds
	$(PY) -m elbin.layout.synapse build/gds
	touch $@

# The committed LEF must equal this one, which signoff's rebuilt check compares.
lef: build/lef/synapse.lef
build/lef/synapse.lef: build/gds/.done
	$(PY) -m elbin.lef build/gds/synapse.gds build/lef

layout-check: gds
	$(PY) -m elbin.check.layout build/gds

# SCHEMATIC
# xschem finds our symbols from the folder it runs in, exits 0 with a symbol
# missing, and in older releases netlists nothing without ~/.xschem.
XSCHEM := cd xschem && xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc -o ../build/xschem
netlist: build/xschem/synapse.spice build/xschem/tb_synapse_ac.spice build/xschem/neuron.spice build/xschem/tb_neuron.spice
build/xschem/synapse.spice: xschem/synapse.sch xschem/synapse.sym
	mkdir -p build/xschem "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) --tcl 'set top_is_subckt 1' -N synapse.spice synapse.sch
	grep -q '^\.subckt synapse ' $@
	! grep 'IS MISSING' $@
build/xschem/tb_synapse_ac.spice: xschem/tb_synapse_ac.sch xschem/synapse.sch xschem/synapse.sym
	mkdir -p build/xschem "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -N tb_synapse_ac.spice tb_synapse_ac.sch
	grep -q '^x1 VDD VPP 0 IN OUT IBIAS synapse$$' $@
	! grep 'IS MISSING' $@
build/xschem/neuron.spice: xschem/neuron.sch xschem/neuron.sym
	mkdir -p build/xschem "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) --tcl 'set top_is_subckt 1' -N neuron.spice neuron.sch
	grep -q '^\.subckt neuron VDD VSS IN SPIKE ILEAK IREFR ITHR$$' $@
	! grep 'IS MISSING' $@
build/xschem/tb_neuron.spice: xschem/tb_neuron.sch xschem/neuron.sch xschem/neuron.sym
	mkdir -p build/xschem "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -N tb_neuron.spice tb_neuron.sch
	grep -q '^x1 VDD 0 IN SPIKE ILEAK IREFR ITHR neuron$$' $@
	! grep 'IS MISSING' $@

# SIZING
# Two single-threaded ngspice processes at once, one for each core of CI's machine.
SIZING_JOBS ?= 2
sizing: $(VENV)/.done
	$(PY) -m elbin.sizing --jobs $(SIZING_JOBS)

# The committed tables must come out of a fresh run unchanged.
sizing-check: sizing
	git diff --exit-code -- elbin/sizing/tables doc/sizing_results.md

# The search runs by hand on four cores. make test re-evaluates the chosen point
# alone, whose committed figures must come out unchanged.
SEARCH_JOBS ?= 4
sizing-search: $(VENV)/.done
	$(PY) -m elbin.sizing.search --jobs $(SEARCH_JOBS)

chosen-check: $(VENV)/.done
	$(PY) -m elbin.sizing.search --chosen-only --jobs $(SIZING_JOBS)
	git diff --exit-code -- elbin/sizing/chosen_figures.csv

# BENCH INPUTS FROM THE CHOSEN POINT
# Device tables of the chosen devices, which the tune bench's prediction reads.
chosen-tables: $(VENV)/.done
	$(PY) -m elbin.sizing.chosen_tables --jobs $(SIZING_JOBS)

chosen-tables-check: chosen-tables
	git diff --exit-code -- elbin/sizing/tables/chosen

bench-params: $(VENV)/.done
	$(PY) -m elbin.sizing.bench_params

# MODEL AND VERILOG-A VIEW
model: $(VENV)/.done
	$(PY) -m elbin.model

# The cards take the wiring at V0 from the extracted cell, which signoff extracts against
# the xschem netlist.
veriloga: build/veriloga/synapse.osdi gds netlist $(VENV)/.done
	signoff extract signoff/synapse.toml --to build/veriloga/extracted
	$(PY) -m elbin.model.card --extracted build/veriloga/extracted/synapse.spice --out build/veriloga/synapse_models.spice
build/veriloga/synapse.osdi: veriloga/synapse.va
	@command -v openvaf >/dev/null || { echo "veriloga: openvaf is not on PATH" >&2; exit 1; }
	mkdir -p build/veriloga
	rm -f $@
	openvaf -E warnings veriloga/synapse.va -o $@

# The view beside the extracted cell at tt and 27 C. The bench's post fails past its bounds.
veriloga-check: veriloga netlist
	signoff sim signoff/synapse.toml veriloga --corner tt --at temp=27 --out build/signoff/veriloga

# SIGNOFF
signoff: signoff-primitives signoff-synapse signoff-neuron
signoff-primitives: gds
	signoff run signoff/primitives.toml
signoff-synapse: gds lef netlist
	signoff run signoff/synapse.toml

# The neuron has a schematic only, so make test reuses the run of make unless an input changed.
NEURON_INPUTS := xschem/neuron.sch xschem/neuron.sym $(wildcard benches/neuron/*.spice) benches/options.spice \
	signoff/neuron.toml signoff/neuron.limits.toml signoff/pending elbin/post/neuron.py elbin/post/waveform.py \
	elbin/sim/raw_file.py $(wildcard tests/faults/neuron_*.patch)
signoff-neuron: build/signoff/neuron.done
build/signoff/neuron.done: $(NEURON_INPUTS) build/xschem/neuron.spice $(VENV)/.done
	rm -f $@
	signoff run signoff/neuron.toml
	touch $@

# INPUT CURRENTS OF THE BENCHES
# Every bench that states an input current trims its sink and prints the current into IN.
SIGNOFF_INPUT_BENCHES := tune state gain thd floor supply headroom noise
input-check: signoff-synapse
	$(PY) -m elbin.check.inputs build/signoff/synapse/spec $(SIGNOFF_INPUT_BENCHES)

# DATASHEET
# Written from the whole sign-off run of the synapse, from signoff sim runs of its own and from the
# samples of the 400-seed Monte Carlo, which doc/monte_carlo.md reports.
DATASHEET_JOBS ?= 2
DATASHEET_SAMPLES := build/monte-carlo/400/samples.csv
DATASHEET_DISTORTION_HZ := 5 10 20 50 100 200 500   # runs.DISTORTION_HZ of the generator
$(DATASHEET_SAMPLES): build/gds/.done build/xschem/synapse.spice $(VENV)/.done
	$(MAKE) monte-carlo N=400
datasheet: signoff-synapse $(DATASHEET_SAMPLES)
	$(PY) -m elbin.datasheet --block synapse --jobs $(DATASHEET_JOBS)
	$(PY) -m elbin.check.inputs build/datasheet/tune/spec tune
	$(PY) -m elbin.check.inputs build/datasheet/response/spec response
	$(PY) -m elbin.check.inputs build/datasheet/step/spec step
	$(PY) -m elbin.check.inputs build/datasheet/noise/spec noise
	for hz in $(DATASHEET_DISTORTION_HZ); do $(PY) -m elbin.check.inputs build/datasheet/distortion_$$hz/spec distortion || exit 1; done
# MONTE CARLO
# Seeds 1 to N of the extracted cell, global and mismatch. make test runs 40;
# the 400 of doc/monte_carlo.md run by hand.
N ?= 40
MONTE_CARLO_JOBS ?= 2
monte-carlo: gds netlist
	signoff extract signoff/synapse.toml synapse
	$(PY) -m elbin.monte_carlo --samples $(N) --jobs $(MONTE_CARLO_JOBS)

# RANDOM DRAW
# A score of the generators on random legal parameters, never a gate of make test.
.PHONY: random-draw
SEED ?= 20261222
COUNT ?= 40
random-draw: $(VENV)/.done
	$(PY) -m elbin.random_draw --seed $(SEED) --count $(COUNT)

# TESTS
# The Verilog-A bench includes the view's cards, which the deck checks follow.
pytest: gds netlist veriloga
	$(PY) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest layout-check sizing-check chosen-check chosen-tables-check signoff input-check veriloga-check monte-carlo pending

clean:
	rm -rf build
