# LAYOUT
# Magic writes rppd without EXTBlock, so add_extblock.py adds it to the unit
# array's GDS. The mirror has no resistor and goes out as Magic writes it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/unit_array.gds build/layout/mirror.gds

.PHONY: layout layout_plot
layout: $(LAYOUT_GDS)
layout: build/layout/current_cells.gds
layout_plot: current_cells_plot

# The current cells hold no resistor, so Magic's GDS goes out as written.
build/layout/current_cells.gds: layout/current_cells.tcl
	@mkdir -p $(@D)
	@rm -f $@
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

.PHONY: current_cells_plot
current_cells_plot: build/layout/current_cells.gds tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $< doc/current_cells_layout.png --width 520

# The analog configurations read the GDS, so the default build makes it.
all: layout merged

# The core's rows simulate the current cells and the mirror with each
# branch's parallel fingers as one instance (m = fingers), from Magic's
# extraction in each block's own configuration.
MERGED := build/merged/current_cells.spice build/merged/mirror.spice
.PHONY: merged
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml layout/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	$(KLAYOUT_PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

define magic_gds
	@mkdir -p $(@D)
	@rm -f $@
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
endef

build/layout/unit_array_magic.gds: layout/unit_array.tcl
	$(magic_gds)

build/layout/mirror.gds: layout/mirror.tcl
	$(magic_gds)

build/layout/unit_array.gds: build/layout/unit_array_magic.gds layout/add_extblock.py
	$(KLAYOUT_PYTHON) layout/add_extblock.py $< $@

layout_plot: $(LAYOUT_GDS) tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/unit_array.gds doc/unit_array_layout.png
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/mirror.gds doc/mirror_layout.png --width 900 --opaque
