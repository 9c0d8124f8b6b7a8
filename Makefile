PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := weight_hold
BENCHES := hold hold_low hold_high
CONFIGS := neuron primitives

NETLISTS := $(CELLS:%=build/spice/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
DECKS := $(BENCHES:%=build/benches/%.sp)

LIBRARY := $(wildcard aarcell/*.py aarcell/templates/*.j2)

.PHONY: all signoff test clean

all: $(NETLISTS) $(LAYOUTS) $(DECKS)

build/spice/%.spice: neuron/%.py neuron/templates/%.sp.j2 $(LIBRARY)
	$(PYTHON) -m neuron.$* netlist $@

# each cell gets its own Magic run folder, so make -j runs them side by side
build/gds/%.gds: neuron/%.py $(LIBRARY)
	$(PYTHON) -m neuron.$* layout $@ --folder build/magic/$*

build/benches/%.sp: $(wildcard neuron/benches/*.sp.j2) neuron/benches.py $(LIBRARY)
	$(PYTHON) -m neuron.benches $* $@

signoff: all
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run signoff/$$config.toml || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
