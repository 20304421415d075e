# chusplit
CORNER ?= typical
VENV := build/venv
PYTHON ?= $(VENV)/bin/python

.PHONY: all weights test convert plots clean layouts layout-plots crossings mismatch convergence
all: weights cosim replay layouts

# drawn cells: each layout/*.mk adds its GDS to layouts and its picture to layout-plots
layouts:
layout-plots:

# Python packages of requirements.txt, in a venv of the build folder so that an empty HOME serves
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

weights: rtl/chusplit_weights_pkg.sv

rtl/chusplit_weights_pkg.sv: spice/weights.toml scripts/weights.py
	python3 scripts/weights.py sv spice/weights.toml $@

-include rtl/rtl.mk
-include layout/*.mk
-include model/*.mk
-include flow/*.mk

test: all $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# main job: the whole circuit at the typical corner, both halves' codes at the eight levels
convert: all
	signoff sim signoff/chusplit.toml convert --corner $(CORNER)

# datasheet plots from the last whole signoff run
plots: $(VENV)/installed
	$(PYTHON) scripts/plots.py build/signoff/chusplit/spec

# Sweeps outside CI, whose tables are committed in doc/. A run that misses a row still
# writes its table, misses included.
JOBS ?= 4
REVISION = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ", with uncommitted changes")
CROSSING_BENCHES := convert decide noise settle sample ron hold core_weights
NETLISTS := the DAC core and the comparator extracted from their layouts, the other cells schematic

crossings: all $(VENV)/installed
	-signoff sim benches/sweeps/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/sweeps/crossings
	$(PYTHON) scripts/sweeps.py crossings build/sweeps/crossings/spec doc/crossings.md \
	    --config benches/sweeps/crossings.toml \
	    --source "signoff sim benches/sweeps/crossings.toml $(CROSSING_BENCHES) on commit $(REVISION), $(NETLISTS)"

# calibration against training length, on one draw characterised by the last whole signoff run
CONVERGENCE_RUN := build/signoff/chusplit/spec/calibrate/slow_sample_1
convergence: all $(VENV)/installed
	$(PYTHON) scripts/convergence.py $(CONVERGENCE_RUN)/model_parameters.txt doc/convergence.md doc/convergence.png \
	    --source "characterised on transistors by the calibrate run at slow, sample 1, of the last whole signoff run; this sweep ran on commit $(REVISION)"

mismatch: all $(VENV)/installed
	-signoff sim benches/sweeps/mismatch.toml convert -j $(JOBS) --out build/sweeps/mismatch
	$(PYTHON) scripts/sweeps.py mismatch build/sweeps/mismatch/spec doc/mismatch.md \
	    --source "signoff sim benches/sweeps/mismatch.toml convert on commit $(REVISION), $(NETLISTS)"
