# Analog leaf layouts

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := preamp strongarm azsw eqsw refcopy
LAYOUT_CELLS := comp_core bias bpsw azsw cdac

# Plot widths in pixels
PNG_WIDTH_comp_core := 560
PNG_WIDTH_bias := 400
PNG_WIDTH_bpsw := 200
PNG_WIDTH_azsw := 200
PNG_WIDTH_cdac := 700

.PHONY: layout layout-png $(LAYOUT_CELLS:%=layout-%)

layout: $(LAYOUT_CELLS:%=layout-%)

# Draw one cell; Magic exits 0 even when the script fails, so the log decides
$(LAYOUT_CELLS:%=layout-%): layout-%:
	@mkdir -p build/layout
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) design/layout/$*.tcl > build/layout/$*_magic.log 2>&1 \
	  || { tail -20 build/layout/$*_magic.log; exit 1; }
	@grep '^$*:' build/layout/$*_magic.log
	@grep -q '^$*: Magic DRC (full) reports 0 errors' build/layout/$*_magic.log \
	  || { grep -i error build/layout/$*_magic.log; echo "$*: layout failed, see build/layout/$*_magic.log"; exit 1; }

layout-comp_core: build/layout/comp_core.spice

# Schematic for LVS: the core's SPICE level followed by its leaf netlists
build/layout/comp_core.spice: design/spice/comp_core.sp $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

# Plot every layout and the array's floorplan
layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png) doc/cdac_floorplan.png

doc/cdac_floorplan.png: build/layout/cdac.gds
	$(PYTHON) doc/plot_floorplan.py build/layout/cdac_placement.txt $@

$(LAYOUT_CELLS:%=doc/%_layout.png): doc/%_layout.png: build/layout/%.gds
	$(PYTHON_EXE) doc/plot_layout.py $< $@ $(PNG_WIDTH_$*)

$(LAYOUT_CELLS:%=build/layout/%.gds): build/layout/%.gds:
	$(MAKE) layout-$*
