# Real-number model of both halves around the logic, one Verilator binary for every mode

MODEL_DIR := build/model
MODEL_SOURCES := model/chusplit_model_pkg.sv model/chusplit_model_half.sv model/chusplit_model_bench.sv
MODEL_BINARY := $(MODEL_DIR)/obj/Vchusplit_model_bench
MODEL_VERILATOR_FLAGS ?=

.PHONY: model

all: model

model: $(MODEL_BINARY)

# -O2 after Verilator's own -Os runs a calibration 20% faster. Every delay in the
# bench is non-zero, which --no-sched-zero-delay lets the scheduler rely on.
$(MODEL_BINARY): $(RTL_SOURCES) $(MODEL_SOURCES) model/model.mk
	mkdir -p $(MODEL_DIR)
	$(VERILATOR) --binary --timing --no-sched-zero-delay -j 2 -O3 --timescale 1ns/1ps \
	    -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O2 --Mdir $(MODEL_DIR)/obj \
	    --top-module chusplit_model_bench $(MODEL_VERILATOR_FLAGS) \
	    $(RTL_SOURCES) $(MODEL_SOURCES) > $(MODEL_DIR)/build.log 2>&1 \
	    || (cat $(MODEL_DIR)/build.log; exit 1)
