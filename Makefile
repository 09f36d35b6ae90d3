PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
WIRE ?= 1

.PHONY: all kit lane model fidelity logic reset lint check test pending signoff deps plots trace clean

all: check

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

kit: build/kit/.made

build/kit/.made: scripts/kit_cells.py golane/kit.py signoff/slice.toml
	$(PYTHON) scripts/kit_cells.py signoff/slice.toml
	touch $@

lane: deps kit
	$(SIGNOFF) sim signoff/slice.toml lane --corner $(CORNER) --at wire=1

model: deps kit
	$(SIGNOFF) sim signoff/slice.toml model --corner $(CORNER)

fidelity: deps kit
	$(SIGNOFF) sim signoff/slice.toml lane_fidelity --corner tt --at wire=1

logic: deps kit
	$(SIGNOFF) sim signoff/slice.toml logic --corner tt

reset: deps
	$(SIGNOFF) sim signoff/slice.toml reset --corner tt

lint:
	verilator --lint-only -Wall --top-module tx_die rtl/golane_pkg.sv $(filter-out rtl/golane_pkg.sv,$(wildcard rtl/*.sv))
	verilator --lint-only -Wall --top-module rx_die rtl/golane_pkg.sv $(filter-out rtl/golane_pkg.sv,$(wildcard rtl/*.sv))

check: test pending signoff

test: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "  none"

signoff: deps kit
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

plots: deps
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_lane_eye.py build/signoff/slice.sim.lane/spec/lane/$(CORNER)_wire_1.0 \
		--corner $(CORNER) -o doc/img/lane_eye_$(CORNER).png

trace: deps kit
	$(SIGNOFF) sim signoff/slice.toml model --corner tt
	$(PYTHON) scripts/plot_training.py build/signoff/slice.sim.model/spec/model/tt \
		-o doc/img/training_trace.png

clean:
	rm -rf build
