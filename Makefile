PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all lane fidelity check test pending signoff deps plots codes clean

all: check

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lane: deps
	$(SIGNOFF) sim signoff/slice.toml lane --corner $(CORNER) --at wire=1

fidelity: deps
	$(SIGNOFF) sim signoff/slice.toml lane_fidelity --corner tt --at wire=1

check: test pending signoff

test: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "  none"

signoff: deps
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

plots: deps
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py

codes: deps
	$(PYTHON) scripts/lane_codes.py --corner $(CORNER)

clean:
	rm -rf build
