# comparator layout: preamp and strongarm
COMPARATOR_GDS := build/layout/preamp.gds build/layout/strongarm.gds

layouts: $(COMPARATOR_GDS)
layout-plots: doc/comparator.png

# Magic exits 0 even when the script stops on an error, so the old files go first and the new
# ones are checked after.
$(COMPARATOR_GDS) &: layout/comparator.tcl
	mkdir -p build/layout
	rm -f $(COMPARATOR_GDS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/comparator.tcl </dev/null >build/layout/comparator.log 2>&1
	test -s build/layout/preamp.gds && test -s build/layout/strongarm.gds

doc/comparator.png: $(COMPARATOR_GDS) layout/comparator_plot.py
	$(PYTHON_EXE) layout/comparator_plot.py $@ $(COMPARATOR_GDS)
