# Logic: d_cosim library, testbenches and synthesis check

VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts

RTL_PACKAGE := rtl/chusplit_weights_pkg.sv
RTL_MODULES := rtl/chusplit_lfsr.sv rtl/chusplit_sequencer.sv rtl/chusplit_sar_steps.sv \
               rtl/chusplit_code.sv rtl/chusplit_logic.sv
RTL_SOURCES := $(RTL_PACKAGE) $(RTL_MODULES)
RTL_BENCH := tests/rtl/tb_chusplit_logic.sv

COSIM_DIR := build/cosim
COSIM_SHIM := $(NGSPICE_SCRIPTS)/src

.PHONY: cosim replay rtl-test rtl-lint rtl-test-icarus rtl-test-verilator rtl-synth

# d_cosim library
#
# Built with the project's own shim (rtl/cosim_shim.cpp) in place of ngspice's
# vlnggen and its shim, because vlnggen cannot declare a port wider than 64 bits.
cosim: $(COSIM_DIR)/chusplit_cosim.so

$(COSIM_DIR)/chusplit_cosim.so: $(RTL_SOURCES) rtl/chusplit_cosim.v rtl/cosim_shim.cpp rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(VERILATOR) --Mdir obj --prefix Vlng -CFLAGS -fpic -CFLAGS -I$(COSIM_SHIM) \
	    --cc --build --exe -j 2 --top-module chusplit_cosim \
	    $(abspath rtl/cosim_shim.cpp $(RTL_SOURCES) rtl/chusplit_cosim.v)
	cd $(COSIM_DIR) && $(CXX) --shared obj/cosim_shim.o obj/verilated.o obj/verilated_threads.o \
	    obj/Vlng__ALL.a -pthread -lpthread -o chusplit_cosim.so

# The logic alone under Icarus, replaying a transistor run's logic inputs
# (scripts/replay.py, after every convert run)
replay: build/replay/logic_replay.vvp

build/replay/logic_replay.vvp: $(RTL_SOURCES) rtl/chusplit_cosim.v benches/logic_replay.sv
	mkdir -p build/replay
	$(IVERILOG) -g2012 -s logic_replay -o $@ $(RTL_SOURCES) rtl/chusplit_cosim.v benches/logic_replay.sv

# Testbenches
rtl-test: rtl-lint rtl-test-icarus rtl-test-verilator

rtl-lint: $(RTL_SOURCES) rtl/chusplit_cosim.v
	$(VERILATOR) --lint-only -Wall -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM --top-module chusplit_cosim \
	    $(RTL_SOURCES) rtl/chusplit_cosim.v

rtl-test-icarus: $(RTL_SOURCES) $(RTL_BENCH)
	mkdir -p build/rtl/icarus
	$(IVERILOG) -g2012 -o build/rtl/icarus/tb.vvp $(RTL_SOURCES) $(RTL_BENCH)
	$(VVP) -n build/rtl/icarus/tb.vvp | tee build/rtl/icarus/tb.log
	grep -q '^failures = 0$$' build/rtl/icarus/tb.log

rtl-test-verilator: $(RTL_SOURCES) $(RTL_BENCH)
	mkdir -p build/rtl/verilator
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --Mdir build/rtl/verilator/obj \
	    --top-module tb_chusplit_logic $(RTL_SOURCES) $(RTL_BENCH) > build/rtl/verilator/build.log 2>&1 \
	    || (cat build/rtl/verilator/build.log; exit 1)
	build/rtl/verilator/obj/Vtb_chusplit_logic | tee build/rtl/verilator/tb.log
	grep -q '^failures = 0$$' build/rtl/verilator/tb.log

# Synthesis check, latches and all
rtl-synth: $(RTL_SOURCES)
	mkdir -p build/rtl/synth
	$(YOSYS) -q -l build/rtl/synth/yosys.log \
	    -p 'read_slang $(RTL_SOURCES) --top chusplit_logic' \
	    -p 'synth -top chusplit_logic' \
	    -p 'tee -o build/rtl/synth/stat.txt stat'
	cat build/rtl/synth/stat.txt
