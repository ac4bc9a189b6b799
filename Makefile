# hoisense
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff layout picture plots convert weights pending clean counter-reset counter-flow
all: rtl

include rtl/build.mk

# Regenerate the DAC weights from the loop synthesis
weights:
	$(PYTHON) scripts/loop_coefficients.py

test: rtl
	$(PYTHON) -m pytest -q tests

# Drawn resonator, built from its Magic script, and its extracted netlist for simulation
layout: build/resonator.gds build/resonator_extracted.spice

# Magic exits with 0 after a Tcl error, so the log decides, and a stale GDS goes
build/resonator.gds: layout/resonator.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/resonator_layout.log 2>&1
	@if grep -q '^Error parsing' build/resonator_layout.log; then grep '^Error parsing' build/resonator_layout.log; rm -f $@; exit 1; fi

# Extract with Magic, then merge the parallel MIM units
build/resonator_extracted.spice: build/resonator.gds layout/extract.tcl hoisense/extraction.py circuits/resonator.spice
	@rm -rf build/extract && mkdir -p build/extract
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl > build/resonator_extract.log 2>&1
	@if ! grep -q '^extraction finished' build/resonator_extract.log; then tail -5 build/resonator_extract.log; rm -f $@; exit 1; fi
	$(PYTHON) -m hoisense.extraction build/extract/resonator.spice circuits/resonator.spice $@

# Layout picture for the documents, from the built GDS
picture: build/resonator.gds
	$(PYTHON) scripts/layout_picture.py $< doc/resonator_layout.png

# Run the counter's reset test in Icarus, in build/counter_reset
counter-reset:
	$(PYTHON) benches/counter_reset.py

# Route the counter through the kit's OpenROAD flow at both corners, in build/counter_flow
counter-flow:
	$(PYTHON) benches/counter_flow.py

# Datasheet plots from the run folders of the last signoff run of signoff/hoisense.toml
plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/hoisense/spec

# Run every configuration at once, because the drawn cell's checks fill the cores that the
# whole circuit's long transients leave idle, then print each log in turn
signoff: rtl layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff_$$name.log; \
		[ "$$(cat build/signoff_$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

# One conversion of a +0.45 pF bridge at the typical corner
convert: rtl
	signoff sim signoff/hoisense.toml imbalance --corner tt --at dcap=0.45e-12 --samples 0

clean:
	rm -rf build
