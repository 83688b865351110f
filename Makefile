PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KITCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3

# BLOCKS
# Each netlist holds a block's xschem leaves, then its own subcircuit. The pixel
# carries its two sub-blocks with it because it is the unit that is drawn.
BLOCKS := pixel strip prbias colline colbuf scamp preg bias drivers
pixel_PARTS := pixamp aalpf pixel
strip_PARTS := pixamp aalpf pixel strip
DRIVER_CELLS := buf_2 inv_2

LEAVES := $(wildcard xschem/*.sch)
LEAF_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlist rtl layout extract plot-layout array-yield tone-trim tone-step tone-5k sim test signoff clean
all: netlist rtl layout extract

netlist: $(foreach b,$(BLOCKS),build/netlist/$(b).spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt' $@ || { echo "xschem wrote no subcircuit for $<"; rm -f $@; exit 1; }

parts = $(if $($(1)_PARTS),$($(1)_PARTS),$(1))
leaves_of = $(foreach p,$(call parts,$(1)),$(filter build/xschem/$(p)_%.spice,$(LEAF_NETLISTS)))
sources_of = $(foreach p,$(call parts,$(1)),blocks/$(p).spice)

define block_rule
build/netlist/$(1).spice: $(call leaves_of,$(1)) $(call sources_of,$(1))
	@mkdir -p $$(@D)
	cat $$^ > $$@
endef
$(foreach b,$(filter-out drivers,$(BLOCKS)),$(eval $(call block_rule,$(b))))

# The switch drivers are kit cells at transistor level; their subcircuits are
# taken from the kit at build time and never committed.
build/netlist/drivers.spice: blocks/drivers.spice $(KITCELLS)
	@mkdir -p $(@D)
	$(PYTHON) -m pappixelcolumn.kitcells $(KITCELLS) $(DRIVER_CELLS) > $@.tmp
	cat $@.tmp blocks/drivers.spice > $@ && rm -f $@.tmp

# LAYOUT
# Magic draws the pixel and the four-pixel strip; GDS stays in build/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/strip.gds

build/layout/strip.gds: layout/strip.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null

# The pixel extracted with each terminal's own junctions, which every sign-off
# configuration simulates (extracted) and the tone runs use
extract: build/layout/pixel_distributed.spice

build/layout/pixel_distributed.spice: layout/extract.tcl build/layout/strip.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null

PYTHON_EXE ?= /opt/eda/bin/python
plot-layout: doc/strip.png

doc/strip.png: layout/plot.py build/layout/strip.gds
	$(PYTHON_EXE) layout/plot.py build/layout/strip.gds $@

# SEQUENCER
rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ARRAY YIELD
# The model's block figures at ss_cold over 30 mismatch samples, then the
# model drawn for 20,000 pixels and trimmed column by column. Outside CI.
JOBS ?= 4
array-yield: all
	signoff sim signoff/column.toml model --corner ss_cold --samples 30 -j $(JOBS) --out build/yield
	$(PYTHON) benches/array_yield.py build/yield

# SIGN-OFF
# Every configuration in signoff/ is run whole; the limits files are included by them.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

sim: all
	signoff sim signoff/column.toml column --corner tt

# PRODUCTION TONE MEASUREMENT
# Recorded runs at typical on the extracted pixel, outside CI; each prints its
# figures and its verdict. Runs go to build/tone.
tone-trim tone-step tone-5k: all
	$(PYTHON) benches/tone.py $(patsubst tone-%,%,$@)

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
