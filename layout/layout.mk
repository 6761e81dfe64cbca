# drawn core and gate drivers, from the kit's device generators in Magic

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PYTHON ?= python3

.PHONY: layout layout-drivers layout-stage layout-png

# Always redrawn (about 2 s), so a copy with a patched script never keeps an old GDS.
# Magic reads stdin after a Tcl error, so /dev/null ends it, and the missing GDS fails the target.
layout:
	rm -f build/layout/pa_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl < /dev/null
	test -s build/layout/pa_core.gds

layout-drivers:
	rm -f build/layout/pa_gate_drivers.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_gate_drivers.tcl < /dev/null
	test -s build/layout/pa_gate_drivers.gds

# pa_core over its gate drivers, from the two GDS files
layout-stage: layout layout-drivers
	rm -f build/layout/pa_stage.gds
	$(PYTHON_EXE) layout/pa_stage.py
	test -s build/layout/pa_stage.gds

layout-png: layout-stage
	$(PYTHON_EXE) layout/plot_layout.py --gds build/layout/pa_core.gds --out doc/pa_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py --gds build/layout/pa_stage.gds --out doc/pa_stage_layout.png \
	  --width 700

# Capacitance-only netlist of the output stage with its identical parallel fingers and MIM units
# merged, for signoff/pa.toml. An empty netlist name leaves signoff its own extraction, which is
# the source of the merge.
.PHONY: merged
merged: layout-stage
	signoff extract -D stage_netlist= signoff/pa.toml pa_stage --out build/extract-c --to build/extract-c
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extract-c/pa_stage.spice build/merged/pa_stage.spice
