# DAC core layout: GDS from the Magic script, and its picture

MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layouts layout-plots
layouts: build/layout/dac_core.gds
layout-plots: doc/dac_core.png

# Magic goes on after an error in the script and exits 0, so the rule checks that the GDS,
# written last, is there.
build/layout/dac_core.gds: layout/dac_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/dac_core.tcl < /dev/null > build/layout/dac_core.log 2>&1
	test -s $@

doc/dac_core.png: build/layout/dac_core.gds layout/dac_core_plot.py
	$(KLAYOUT_PYTHON) layout/dac_core_plot.py $< $@
