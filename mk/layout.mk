# drawn comparator

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

GDS := build/gds/comparator.gds

.PHONY: gds
gds: $(GDS)

# Magic writes rppd without EXTBlock (111/0), so it is added over the resistor poly, one
# shape for each array because the segments stand closer than the EXTBlock spacing rule
$(GDS): layout/comparator.tcl mk/layout.mk
	@mkdir -p build/gds
	rm -f build/gds/comparator.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null
	$(PYTHON) -c 'import sys, klayout.db as db; \
	layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cell(); \
	poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))); \
	body = db.Region(top.begin_shapes_rec(layout.layer(128, 0))); \
	top.shapes(layout.layer(111, 0)).insert((poly.interacting(body) + body).sized(200).sized(400).sized(-400)); \
	layout.write(sys.argv[1])' $@

all: gds

# picture of the drawn comparator for the documents
.PHONY: layout-png
layout-png: $(GDS)
	$(PYTHON) -c 'import sys, klayout.lay as lay; \
	view = lay.LayoutView(); view.load_layout(sys.argv[1]); view.load_layer_props(sys.argv[2]); \
	view.max_hier(); view.zoom_fit(); \
	view.save_image(sys.argv[3], 1600, 300)' \
	$(GDS) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/comparator_layout.png
