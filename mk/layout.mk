LAYOUT_CELLS := qtank_input_pair qtank_gm_pair

.PHONY: layout layout-png extract

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/build.sh
	layout/build.sh $*

# the pictures are committed; rerun after a layout change
layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

# Magic's extraction with its parallel fingers merged, which the benches simulate:
# one device a finger made the calibrated transient 2.3 times slower
extract: $(LAYOUT_CELLS:%=build/extracted/merged/%.spice)

build/extracted/merged/%.spice: build/layout/%.gds qtank/extraction.py circuit/%.spice
	signoff extract -D extracted= signoff/$*.toml $*
	$(PYTHON) -m qtank.extraction build/extracted/$*.spice $@ circuit/$*.spice
