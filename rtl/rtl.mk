# Logic: d_cosim library, testbenches and synthesis check

VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts

RTL_PACKAGE := rtl/chusplit_weights_pkg.sv
RTL_MODULES := rtl/chusplit_lfsr.sv rtl/chusplit_sequencer.sv rtl/chusplit_sar_steps.sv \
               rtl/chusplit_code.sv rtl/chusplit_lms.sv rtl/chusplit_logic.sv
RTL_SOURCES := $(RTL_PACKAGE) $(RTL_MODULES)
RTL_BENCH := tests/rtl/tb_chusplit_logic.sv
RESET_BENCH := tests/rtl/tb_reset.sv

COSIM_DIR := build/cosim
COSIM_SHIM := $(NGSPICE_SCRIPTS)/src

.PHONY: cosim replay rtl-test rtl-lint rtl-test-icarus rtl-test-verilator rtl-synth reset-test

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

# Verilator 5.046 crashes in its variable-lifetime pass (V3Life) on the
# testbench's LMS reference, so that pass is off (-fno-life). USERFATAL stays an
# error, so that the LMS's parameter checks stop the build.
rtl-test-verilator: $(RTL_SOURCES) $(RTL_BENCH)
	mkdir -p build/rtl/verilator
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Werror-USERFATAL -fno-life \
	    --Mdir build/rtl/verilator/obj \
	    --top-module tb_chusplit_logic $(RTL_SOURCES) $(RTL_BENCH) > build/rtl/verilator/build.log 2>&1 \
	    || (cat build/rtl/verilator/build.log; exit 1)
	build/rtl/verilator/obj/Vtb_chusplit_logic | tee build/rtl/verilator/tb.log
	grep -q '^failures = 0$$' build/rtl/verilator/tb.log

# Reset test under Icarus: prints the one line unknown_outputs = N, and fails only
# when the testbench cannot be built or run
reset-test: $(RTL_SOURCES) $(RESET_BENCH)
	@mkdir -p build/rtl/reset
	@$(IVERILOG) -g2012 -o build/rtl/reset/tb.vvp $(RTL_SOURCES) $(RESET_BENCH) > build/rtl/reset/build.log 2>&1 \
	    || { cat build/rtl/reset/build.log >&2; exit 1; }
	@$(VVP) -n build/rtl/reset/tb.vvp > build/rtl/reset/tb.log 2>&1 || { cat build/rtl/reset/tb.log >&2; exit 1; }
	@test "$$(grep -c '^unknown_outputs = [0-9][0-9]*$$' build/rtl/reset/tb.log)" = 1 \
	    || { cat build/rtl/reset/tb.log >&2; echo "reset test: no single unknown_outputs line" >&2; exit 1; }
	@grep '^unknown_outputs = ' build/rtl/reset/tb.log

# Synthesis check. stores.txt counts the flops clocked by a step's set
# condition, which must be every step store of both halves.
rtl-synth: $(RTL_SOURCES)
	mkdir -p build/rtl/synth
	$(YOSYS) -q -l build/rtl/synth/yosys.log \
	    -p 'read_slang $(RTL_SOURCES) --top chusplit_logic' \
	    -p 'synth -top chusplit_logic' \
	    -p 'tee -o build/rtl/synth/stat.txt stat' \
	    -p 'tee -o build/rtl/synth/stores.txt select -count w:*set_hi w:*set_lo %u %x:+[C] t:$$_DFF_* %i'
	cat build/rtl/synth/stat.txt build/rtl/synth/stores.txt
