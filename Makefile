PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := weight_hold
# cells that are designed in schematic and have no layout yet
SCHEMATIC_CELLS := bias integrator comparator feedback synapse weight_line neuron
LOGIC_CELLS := reset_pulse synapse_control
PRIMITIVES := mirror_nfet_1_4 mirror_pfet_1_1_1_1 mirror_lvt_1_2 mirror_long_1_1 \
	logic_inverter logic_nand2 logic_nor2 logic_tgate logic_latch
BENCHES := hold hold_low hold_high reset window race integrator_reset comparator comparator_offset late_edge write two_edges synapse_current cap_leakage \
	offset fullscale supply residue chain droop
PRIMITIVE_BENCHES := mirror mirror_pfet mirror_lvt mirror_long \
	leakage_inverter leakage_nand2 leakage_nor2 leakage_tgate leakage_latch
CONFIGS := neuron primitives

NETLISTS := $(CELLS:%=build/spice/%.spice) $(SCHEMATIC_CELLS:%=build/spice/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LOGIC_NETLISTS := $(LOGIC_CELLS:%=build/spice/%.spice)
LOGIC_LAYOUTS := $(LOGIC_CELLS:%=build/gds/%.gds)
DECKS := $(BENCHES:%=build/benches/%.sp)
PRIMITIVE_NETLISTS := $(PRIMITIVES:%=build/spice/%.spice)
PRIMITIVE_LAYOUTS := $(PRIMITIVES:%=build/gds/%.gds)
PRIMITIVE_DECKS := $(PRIMITIVE_BENCHES:%=build/benches/%.sp)

# the ring check reads layouts and builds none, so it is no input to them
LIBRARY := $(filter-out aarcell/ring_check.py,$(wildcard aarcell/*.py aarcell/templates/*.j2))

# the crossings of the specification's ranges, corners of signoff/crossings.toml
CROSSING_POINTS := ss_cold_1v62 ss_cold_1v98 tt_cold_1v62 fs_cold_1v62 ff_hot_1v62 ss_hot_passives ff_cold_passives \
	sf_hot_1v62 sf_hot_1v98 fs_hot_1v62 fs_hot_1v98
CROSSING_BENCHES := hold hold_low hold_high reset race window integrator_reset comparator late_edge synapse_current write \
	two_edges cap_leakage offset fullscale supply residue chain droop
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_POINTS:%=build/crossings/$(bench)/%.txt))

.PHONY: all signoff test rings clean crossings

all: $(NETLISTS) $(LAYOUTS) $(LOGIC_NETLISTS) $(LOGIC_LAYOUTS) $(DECKS) $(PRIMITIVE_NETLISTS) $(PRIMITIVE_LAYOUTS) $(PRIMITIVE_DECKS)

build/spice/%.spice: neuron/%.py neuron/templates/%.sp.j2 $(LIBRARY)
	$(PYTHON) -m neuron.$* netlist $@

# each cell gets its own Magic run folder, so make -j runs them side by side
build/gds/%.gds: neuron/%.py $(LIBRARY)
	$(PYTHON) -m neuron.$* layout $@ --folder build/magic/$*

# the synapse control repeats the delay chain of the reset pulse, so both
# cells follow both generators
$(LOGIC_NETLISTS): build/spice/%.spice: $(LOGIC_CELLS:%=neuron/%.py) $(LIBRARY)
	$(PYTHON) -m neuron.$* netlist $@

$(LOGIC_LAYOUTS): build/gds/%.gds: $(LOGIC_CELLS:%=neuron/%.py) $(LIBRARY)
	$(PYTHON) -m neuron.$* layout $@ --folder build/magic/$*

build/benches/%.sp: $(wildcard neuron/benches/*.sp.j2) neuron/benches.py $(LIBRARY)
	$(PYTHON) -m neuron.benches $* $@

$(PRIMITIVE_NETLISTS): build/spice/%.spice: primitives/cells.py $(LIBRARY)
	$(PYTHON) -m primitives.cells $* netlist $@

$(PRIMITIVE_LAYOUTS): build/gds/%.gds: primitives/cells.py $(LIBRARY)
	$(PYTHON) -m primitives.cells $* layout $@ --folder build/magic/$*

$(PRIMITIVE_DECKS): build/benches/%.sp: $(wildcard primitives/benches/*.sp.j2) primitives/benches.py primitives/cells.py $(LIBRARY)
	$(PYTHON) -m primitives.benches $* $@

signoff: all
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run signoff/$$config.toml || status=1; \
	done; exit $$status

rings: $(LAYOUTS) $(LOGIC_LAYOUTS) $(PRIMITIVE_LAYOUTS)
	$(PYTHON) -m aarcell.ring_check $(LAYOUTS) $(LOGIC_LAYOUTS) $(PRIMITIVE_LAYOUTS)

# One run a bench and point, so that a run without a value does not hide the
# figures of the other points. A missed row is the study's finding, not an
# error of the run.
$(CROSSING_RUNS): build/crossings/%.txt: all
	mkdir -p $(@D)
	-$(SIGNOFF) sim signoff/crossings.toml $(notdir $(*D)) --corner $(notdir $*) --samples 0 --out $(basename $@) > $@

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m neuron.crossings signoff/crossings.toml build/crossings > build/crossings/table.rst

# the tests run on two workers, the cores of the smallest CI machine
TEST_WORKERS ?= 2

test: rings
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) tests

clean:
	rm -rf build
