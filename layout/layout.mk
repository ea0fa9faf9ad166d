# stage layout, drawn from the schematic netlist

PYTHON_EXE ?= python3
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

.PHONY: layout

all: layout

layout: build/gds/snip_stage.gds

build/gds/snip_stage.gds: layout/snip_stage.py build/cells/snip_stage.spice
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/snip_stage.py $@ build/cells/snip_stage.spice

# picture for the documents: every layer, whole cell, 800 pixels square
doc/stage_layout.png: build/gds/snip_stage.gds
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1], True); \
	  view.load_layer_props(sys.argv[2]); view.max_hier(); view.zoom_fit(); view.save_image(sys.argv[3], 800, 800)' \
	  $< $(KLAYOUT_TECH)/sg13g2.lyp $@
