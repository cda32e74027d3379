PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1'
XSCHEM_BENCH := xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory'

SCHEMATICS := csinv delay_cell bias_branch delay_dummy clock_dummy ring13
BENCHES := lock_tb
CELL_LAYOUTS := csinv delay_cell bias_branch delay_dummy clock_dummy
LAYOUTS := $(CELL_LAYOUTS) ring13
CONFIGS := ring13

RING13_SOURCES := $(wildcard blocks/ring13/*.sch blocks/ring13/*.sym)
LAYOUT_SOURCES := blocks/ring13/cells.py $(wildcard pestle/*.py)

.PHONY: all build xschem gds lef views test deps signoff clean

all: build

build: deps xschem gds lef

# SCHEMATIC NETLISTS
xschem: $(SCHEMATICS:%=build/xschem/%.spice) $(BENCHES:%=build/xschem/%.spice) build/xschem/lock_table.spice

build/xschem/%.spice: blocks/ring13/%.sch $(RING13_SOURCES)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; exit 1; }

# Testbenches are netlisted as top level decks, not as subcircuits.
$(BENCHES:%=build/xschem/%.spice): build/xschem/%.spice: blocks/ring13/%.sch $(RING13_SOURCES)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_BENCH) -o $(@D) -N $(@F) $<

build/xschem/lock_table.spice: blocks/ring13/lock_table.csv pestle/lock.py
	$(PYTHON) -m pestle.lock table $< $@

# LAYOUTS
gds: $(LAYOUTS:%=build/gds/%.gds)

$(CELL_LAYOUTS:%=build/gds/%.gds) &: $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	$(PYTHON) blocks/ring13/cells.py

build/gds/ring13.gds: blocks/ring13/ring13.py $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	$(PYTHON) blocks/ring13/ring13.py

# LEF VIEWS
lef: build/lef/ring13.lef

build/lef/ring13.lef: build/gds/ring13.gds build/xschem/ring13.spice signoff/ring13.toml pestle/lef.py pestle/magic.py
	$(PYTHON) -m pestle.lef --gds build/gds/ring13.gds --cell ring13 --config signoff/ring13.toml \
		--netlist build/xschem/ring13.spice --output $@

# The committed copy in lef/ is what signoff compares with the built one, so it is
# renewed only on request and never by make build.
views: build/lef/ring13.lef
	@mkdir -p lef
	cp build/lef/ring13.lef lef/ring13.lef

# TESTS
deps:
	@$(PYTHON) -c "import klayout.db, numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet klayout numpy scipy matplotlib pytest

test: deps
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

clean:
	rm -rf build spec
