# Mirror array: Magic layout, its picture and its extraction

LAYOUT_DIR := build/layout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PNG := doc/img/dac_array.png

.PHONY: layout pex
layout: $(LAYOUT_DIR)/dac_array.gds $(LAYOUT_PNG)
pex: build/extracted/dac_array_merged.spice

# Magic waits at its prompt after a script error, so it reads /dev/null and the GDS is
# removed first: a failed script then leaves no GDS behind.
$(LAYOUT_DIR)/dac_array.gds: layout/dac_array.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(LAYOUT_DIR)/magic.log 2>&1
	@test -s $@ || { echo "layout: $@ was not written, see $(LAYOUT_DIR)/magic.log" >&2; exit 1; }

$(LAYOUT_PNG): $(LAYOUT_DIR)/dac_array.gds layout/dac_array_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/dac_array_png.py

build/extracted/dac_array.spice: $(LAYOUT_DIR)/dac_array.gds
	signoff extract signoff/dac_array.toml dac_array

# Magic writes every finger as its own device, which made the whole-circuit benches four
# times slower. The merged netlist has one device a group of parallel fingers, as the
# schematic does, and keeps every wiring capacitance.
build/extracted/dac_array_merged.spice: build/extracted/dac_array.spice tools/merge_fingers.py
	python3 tools/merge_fingers.py $< -o $@
