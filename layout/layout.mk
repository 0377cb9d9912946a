# Follower loop core drawing, stream and extracted netlist

LAYOUT_BUILD := build/layout
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: gds build/extracted/fvf_core.spice

gds: $(LAYOUT_BUILD)/fvf_core.gds

# Magic writes the cell and its generated devices into its working folder
$(LAYOUT_BUILD)/fvf_core.gds: layout/fvf_core.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/*.mag $@
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/fvf_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see $(LAYOUT_BUILD)/magic.log"; exit 1; }

build/extracted/fvf_core.spice: $(LAYOUT_BUILD)/fvf_core.gds cells/fvf_core.spice signoff/fvf_core.toml
	$(SIGNOFF) extract signoff/fvf_core.toml fvf_core

# The plot in doc/ is committed, so remake it after a layout change
plot: $(LAYOUT_BUILD)/fvf_core.gds
	$(KLAYOUT) -b -r layout/plot.py -rd gds=$< -rd png=doc/fvf_core_layout.png
