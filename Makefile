# ingmir build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ingmir_buffer ingmir_r1 ingmir_bias ingmir_a3_ota ingmir_r2_segment ingmir_tgate
CELLS := build/spice/ingmir_core.spice build/spice/ingmir_a3.spice build/spice/ingmir_bias.spice
PYTHON_EXE ?= python3

.PHONY: all netlists schematic-png pytest signoff test clean layout layout-png datasheet-figures

all: netlists layout
	signoff sim signoff/ingmir.toml function --corner tt

netlists: $(CELLS)

# doc/CELL_schematic.png of every leaf, from xschem's SVG export
schematic-png:
	python3 doc/schematic_png.py $(LEAVES)

# xschem needs a .xschem folder in HOME, and undo in memory when many runs start at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

build/spice/ingmir_core.spice: spice/ingmir_core.spice build/xschem/ingmir_buffer.spice build/xschem/ingmir_r1.spice
	@mkdir -p $(@D)
	cat $^ > $@

build/spice/ingmir_a3.spice: spice/ingmir_a3.spice spice/ingmir_decoder.spice build/xschem/ingmir_a3_ota.spice \
		build/xschem/ingmir_r2_segment.spice build/xschem/ingmir_tgate.spice
	@mkdir -p $(@D)
	cat $^ > $@

build/spice/ingmir_bias.spice: build/xschem/ingmir_bias.spice
	@mkdir -p $(@D)
	cat $^ > $@

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/ingmir_*.tcl))

layout: $(LAYOUTS)

# magic exits 0 when the script fails, so an old GDS must not survive a failed run
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/$< < /dev/null
	@test -s $@

layout-png: $(LAYOUTS)
	for gds in $^; do $(PYTHON_EXE) doc/layout_png.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit $$?; done

# the datasheet's tables and plots and the README's results table, from the last whole run
datasheet-figures:
	python3 doc/datasheet_figures.py build/signoff/ingmir --readme README.md

pytest:
	python3 -m pytest -q tests

# each drawn block is signed off on its own first, then simulated extracted in the whole amplifier
BLOCK_CONFIGS := signoff/ingmir_core.toml signoff/ingmir_a3.toml signoff/ingmir_bias.toml

signoff: netlists layout
	for config in $(BLOCK_CONFIGS) signoff/ingmir.toml; do signoff run $$config || exit $$?; done

test: netlists layout pytest signoff

clean:
	rm -rf build
