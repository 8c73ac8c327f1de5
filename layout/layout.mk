# LAYOUT
# Magic writes rppd without EXTBlock, so add_extblock.py adds it to the GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/unit_array.gds

.PHONY: layout layout_plot
layout: $(LAYOUT_GDS)

# signoff/unit_array.toml reads the GDS, so the default build makes it.
all: layout

build/layout/unit_array_magic.gds: layout/unit_array.tcl
	@mkdir -p $(@D)
	@rm -f $@
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

$(LAYOUT_GDS): build/layout/unit_array_magic.gds layout/add_extblock.py
	$(KLAYOUT_PYTHON) layout/add_extblock.py $< $@

layout_plot: $(LAYOUT_GDS) tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $< doc/unit_array_layout.png
