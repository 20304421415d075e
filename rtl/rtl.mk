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

.PHONY: cosim rtl-test rtl-lint rtl-test-icarus rtl-test-verilator rtl-synth

# d_cosim library
#
# These are the steps of ngspice's vlnggen, which cannot be used as it stands:
# it turns a port wider than 32 bits into a macro call that does not compile.
# We write the port tables ourselves, the 124-bit output as four 32-bit words,
# most significant first as vlnggen orders bits.
cosim: $(COSIM_DIR)/chusplit_cosim.so

$(COSIM_DIR)/chusplit_cosim.so: $(RTL_SOURCES) rtl/chusplit_cosim.v rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(VERILATOR) --Mdir obj --prefix Vlng --cc --top-module chusplit_cosim \
	    $(abspath $(RTL_SOURCES) rtl/chusplit_cosim.v)
	grep -q 'VL_IN8(&din,6,0);' $(COSIM_DIR)/obj/Vlng.h
	grep -q 'VL_OUTW(&dout,123,0,4);' $(COSIM_DIR)/obj/Vlng.h
	test $$(grep -c 'VL_IN\|VL_OUT' $(COSIM_DIR)/obj/Vlng.h) -eq 2
	printf 'VL_DATA(8,din,6,0)\n' > $(COSIM_DIR)/obj/inputs.h
	printf 'VL_DATA(32,dout[3],27,0)\nVL_DATA(32,dout[2],31,0)\nVL_DATA(32,dout[1],31,0)\nVL_DATA(32,dout[0],31,0)\n' \
	    > $(COSIM_DIR)/obj/outputs.h
	printf '\n' > $(COSIM_DIR)/obj/inouts.h
	cd $(COSIM_DIR) && $(VERILATOR) --Mdir obj --prefix Vlng -CFLAGS -fpic -CFLAGS -I$(COSIM_SHIM) \
	    --cc --build --exe -j 2 --top-module chusplit_cosim \
	    $(COSIM_SHIM)/verilator_main.cpp $(COSIM_SHIM)/verilator_shim.cpp \
	    $(abspath $(RTL_SOURCES) rtl/chusplit_cosim.v)
	cd $(COSIM_DIR) && $(CXX) --shared obj/verilator_shim.o obj/verilated.o obj/verilated_threads.o \
	    obj/Vlng__ALL.a -pthread -lpthread -o chusplit_cosim.so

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
