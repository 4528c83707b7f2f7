# drawn cells: one Magic script each, layout/CELL.tcl writes build/gds/CELL.gds

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: gds layout-png
gds: $(GDS)
all: gds

# Magic prints a box report for every box it sets, so its output goes to a log
# and only the log's tail is shown when the script fails
define run_magic
	@mkdir -p build/gds build/log
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/log/layout_$*.log 2>&1 \
		|| { tail -40 build/log/layout_$*.log; exit 1; }
	@test -s $@ || { tail -40 build/log/layout_$*.log; echo "layout: $< wrote no $@"; exit 1; }
endef

build/gds/%.gds: layout/%.tcl mk/layout.mk
	$(run_magic)

# Magic writes rppd without EXTBlock (111/0), so it is added over the resistor poly, one
# shape for each array because the segments stand closer than the EXTBlock spacing rule
build/gds/comparator.gds: build/gds/%.gds: layout/%.tcl mk/layout.mk
	$(run_magic)
	$(PYTHON) -c 'import sys, klayout.db as db; \
	layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cell(); \
	poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))); \
	body = db.Region(top.begin_shapes_rec(layout.layer(128, 0))); \
	top.shapes(layout.layer(111, 0)).insert((poly.interacting(body) + body).sized(200).sized(400).sized(-400)); \
	layout.write(sys.argv[1])' $@

# pictures of the drawn cells for the documents
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds
	$(PYTHON) -c 'import sys, klayout.lay as lay; \
	view = lay.LayoutView(); view.load_layout(sys.argv[1]); view.load_layer_props(sys.argv[2]); \
	view.max_hier(); view.zoom_fit(); \
	box = view.active_cellview().cell.dbbox(); height = min(700, round(1600 * box.height() / box.width())); \
	width = round(height * box.width() / box.height()); \
	view.save_image(sys.argv[3], width, height)' $< $(LAYERS) $@
