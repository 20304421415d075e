# chusplit_logic on sky130hd, read by the stock flow through DESIGN_CONFIG

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chusplit_logic
export PLATFORM = sky130hd

# flow/run.sh passes the file list of rtl/rtl.mk, package first
export VERILOG_FILES = $(CHUSPLIT_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# The default Kogge-Stone adder map costs minutes in ABC for no gain at 16 MHz,
# and the area script suits a clock this slow
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# A free site beside each cell eases pin access on li1, so that detailed
# routing starts from fewer violations and needs fewer passes
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Without a list the tree builder balances the latch enables against the
# registers with chains of clkbuf_16, which then take most of the power
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Repair at both ends of the specification's range, not at typical alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Global routing has already found the pin access points, so detailed routing
# takes them from the database instead of searching again
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# Power at the typical corner, outside the flow
CHUSPLIT_POWER_LIB = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
