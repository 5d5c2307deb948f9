# sitter_bias: netlists, layout, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCKS := bias_core bias_startup bias_filter bias_outputs
LAYOUT_COMMON := layout/common.tcl layout/write_gds.tcl

.PHONY: all setup layout wires picture validate product-decks test signoff check clean

all: layout wires validate

# Python test runner, plotting and PNG packing; the simulators and the PDK come with the machine
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib pillow

# Each block alone, and the macro, which draws the four blocks in one session
layout: $(BLOCKS:%=build/layout/%.gds) build/layout/sitter_bias.gds build/layout/sitter_bias.spice \
        build/layout/sitter_bias.lef

build/layout/%.gds: layout/%.tcl $(LAYOUT_COMMON)
	@mkdir -p build/layout
	BLOCK=$* $(MAGIC) layout/write_gds.tcl > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)

build/layout/sitter_bias.gds: $(BLOCKS:%=layout/%.tcl)

# Abstract of the macro for the floorplan of the chip
build/layout/sitter_bias.lef: layout/sitter_bias.tcl $(BLOCKS:%=layout/%.tcl) $(LAYOUT_COMMON)
	@mkdir -p build/layout
	BLOCK=sitter_bias FORMAT=lef $(MAGIC) layout/write_gds.tcl > build/layout/sitter_bias.lef.log 2>&1 || (tail -20 build/layout/sitter_bias.lef.log; exit 1)

# LVS reference of the drawn macro: the top netlist without the estimated wires, which the
# extraction of the drawn wires replaces
build/layout/sitter_bias.spice: cells/sitter_bias.spice
	@mkdir -p build/layout
	sed -e '/sitter_bias_wires/d' -e 's|^\.include |.include ../../cells/|' $< > $@

# Wire loads between the blocks, from the extraction of the drawn macro; the sign-off compares
# this build with the committed cells/sitter_bias_wires.spice
wires: build/layout/sitter_bias_wires.spice

build/layout/sitter_bias_wires.spice: layout layout/wire_loads.py
	$(SIGNOFF) extract signoff/sitter_bias_macro.toml
	$(SIGNOFF) extract signoff/sitter_bias_blocks.toml
	$(PYTHON) layout/wire_loads.py build/extracted --source "signoff extract of the drawn macro and blocks" > $@.new
	mv $@.new $@

# Picture of the macro for the README
picture: build/layout/sitter_bias.gds
	$${PYTHON_EXE:?names the Python that has the klayout module} doc/layout_picture.py $< doc/sitter_bias_layout.png

validate:
	@for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

# Benches of sitter_bias_vbg, written from those of sitter_bias
PRODUCT_BENCHES := startup_pwd ramp_fast ramp_slow stuck noise line match supply keeper
PRODUCT_DECKS := $(PRODUCT_BENCHES:%=build/benches/sitter_bias_vbg/%.sp)

product-decks: $(PRODUCT_DECKS)

build/benches/sitter_bias_vbg/%.sp: benches/%.sp benches/product_decks.py
	$(PYTHON) benches/product_decks.py $< $@

# The abstract's tests read the built LEF, and the device-class test the extracted netlists
test: build/layout/sitter_bias.lef build/layout/sitter_bias_wires.spice
	$(PYTHON) -m pytest -q tests

signoff: layout wires validate product-decks
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

check: product-decks test signoff

# Corner crossings, run once outside CI. Only the spec group runs, so the verdict is PARTIAL.
.PHONY: crossings
crossings: layout
	$(SIGNOFF) run crossings/sitter_bias_crossings.toml --only spec

# Datasheet curves through signoff sim, drawn into doc/, and its tables filled into doc/datasheet.md,
# the electrical characteristics from a fresh sign-off of signoff/sitter_bias.toml; run outside CI
.PHONY: datasheet
datasheet: layout wires picture
	$(SIGNOFF) run signoff/sitter_bias.toml
	$(PYTHON) doc/datasheet.py --signoff $(SIGNOFF)

clean:
	rm -rf build
