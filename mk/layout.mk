LAYOUT_CELLS := qtank_input_pair

.PHONY: layout layout-png

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/build.sh
	layout/build.sh $*

# the pictures are committed; rerun after a layout change
layout-png: layout
	for cell in $(LAYOUT_CELLS); do python3 layout/png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done
