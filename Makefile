# chusplit
PYTHON ?= python3
CORNER ?= typical

.PHONY: all weights test convert plots clean
all: weights cosim

weights: rtl/chusplit_weights_pkg.sv

rtl/chusplit_weights_pkg.sv: spice/weights.toml scripts/weights.py
	$(PYTHON) scripts/weights.py sv spice/weights.toml $@

-include rtl/rtl.mk

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# main job: the whole circuit at the typical corner, both halves' codes at the eight levels
convert: all
	signoff sim signoff/chusplit.toml convert --corner $(CORNER)

# datasheet plots from the last whole signoff run
plots:
	$(PYTHON) scripts/plots.py build/signoff/chusplit/spec
