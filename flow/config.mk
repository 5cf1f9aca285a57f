# DESIGN
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/sar_logic.v
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# The SDC is sourced again after the clock tree is built, when the flow has dropped SDC_FILE.
export SAR_LOGIC_SDC = $(SDC_FILE)

# OUTPUTS
export WORK_HOME ?= $(ROOT_DIR)/build/sar_logic
export FLOW_VARIANT ?= base
export NUM_CORES ?= $(shell nproc)

# Yosys's abc writes its scratch files under TMPDIR.
ifeq ($(strip $(TMPDIR)),)
  export TMPDIR = /tmp
endif

# SYNTHESIS
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1
# The flow takes ABC's delay target from the SDC's first -period, which there is a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 111111

# CORNERS
# The flow repairs setup at the slowest Liberty corner and hold at the fastest.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The width matches the drivers above the block, so DP and DN can sit under their inputs.
export DIE_AREA = 0 0 100.74 57.12
export CORE_AREA = 5.52 5.44 95.22 51.68
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# CLOCK TREE
# 33 registers in a block 100 um wide need no clkbuf_16: small buffers keep the clock's share of the
# supply current and of the transistor-level bench's devices down.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# PLACEMENT
# Port buffers come from the plain buffers, which the resizer can size; left to itself the flow picks a
# delay cell, which it then can't size up.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# ROUTING
# met5 stays free over the block for the top cell's supply straps.
export MIN_ROUTING_LAYER = met1
export MAX_ROUTING_LAYER = met4

# TIMING REPAIR
# Port budgets count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# DETERMINISM
# Source paths are dropped from the netlist, so a clone elsewhere builds the same database.
export SYNTH_REPEATABLE_BUILD = 1
export OR_SEED = 1
