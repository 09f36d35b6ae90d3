PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
WIRE ?= 1

.PHONY: all kit lane model fidelity logic reset sampler lint check test pending signoff deps plots trace spread budget crossed word-timing clean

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

sampler: deps kit
	$(SIGNOFF) sim signoff/slice.toml sampler --corner $(CORNER)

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

# the detector's lock spread over fixed mismatch seeds at tt, ss and ff, which the model bench
# draws its lanes' offsets from (about 40 CPU minutes a corner)
spread: deps kit
	$(PYTHON) scripts/detector_spread.py

# bathtubs and statistical eyes from the model bench's block runs of a sign-off run
MODEL_RUNS ?= build/signoff/slice/spec/model
RUN ?= block runs of the last sign-off run
budget: deps
	$(PYTHON) scripts/plot_budget.py $(MODEL_RUNS)/tt/params $(MODEL_RUNS)/ss/params \
		$(MODEL_RUNS)/ff/params --run "$(RUN)"

# each block's shortest bench once at the crossings of process, supply, temperature and
# passives that the locked corners leave out (design notes, Crossed corners); failures are
# recorded, so the target runs on past them
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSED_RUNS ?= build/crossed

crossed: deps kit
	-for corner in $(CROSSINGS); do for bench in tx_path rx_path detector_path word_timing; do \
		$(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner \
			--out $(CROSSED_RUNS)/$${bench}_$$corner; done; done
	-for corner in ss_passives_low ff_passives_high; do \
		$(SIGNOFF) sim benches/crossed.toml clock_path --corner $$corner \
			--out $(CROSSED_RUNS)/clock_path_$$corner; done
	-for bench in clock_path delay_line model; do \
		$(SIGNOFF) sim signoff/slice.toml $$bench --corner ss --at temp=0 \
			--out $(CROSSED_RUNS)/$${bench}_ss_cold; \
		$(SIGNOFF) sim signoff/slice.toml $$bench --corner ff --at vdd=0.665 --at temp=105 \
			--out $(CROSSED_RUNS)/$${bench}_ff_hot_low; done
	-$(SIGNOFF) sim signoff/slice.toml model --corner ss --at rscale=0.8 --at cscale=0.8 \
		--out $(CROSSED_RUNS)/model_ss_passives_low
	-$(SIGNOFF) sim signoff/slice.toml model --corner ff --at rscale=1.2 --at cscale=1.2 \
		--out $(CROSSED_RUNS)/model_ff_passives_high

# the word timing against the deserializers' bytes and the lane logic's strobe at tt, ss and ff
# (about 4 CPU minutes a corner); a failing corner does not stop the others
WORD_TIMING_RUNS ?= build/word_timing

word-timing: deps kit
	-for corner in tt ss ff; do \
		$(SIGNOFF) sim benches/crossed.toml word_timing --corner $$corner \
			--out $(WORD_TIMING_RUNS)/$$corner; done

clean:
	rm -rf build
