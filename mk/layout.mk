# Comparator core layout

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := preamp strongarm azsw eqsw refcopy

.PHONY: layout layout-png

# Magic exits 0 even when the script fails, so the log decides
layout: build/layout/comp_core.spice
	@mkdir -p build/layout
	rm -f build/layout/comp_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) design/layout/comp_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^comp_core:' build/layout/magic.log
	@grep -q '^comp_core: Magic DRC (full) reports 0 errors' build/layout/magic.log \
	  || { grep -i error build/layout/magic.log; echo "comp_core: layout failed, see build/layout/magic.log"; exit 1; }

# Schematic for LVS: the core's SPICE level followed by its leaf netlists
build/layout/comp_core.spice: design/spice/comp_core.sp $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

layout-png: build/layout/comp_core.gds
	$(PYTHON_EXE) doc/plot_layout.py $< doc/comp_core_layout.png

build/layout/comp_core.gds:
	$(MAKE) layout
