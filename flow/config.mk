export DESIGN_NAME     = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

export ABC_CLOCK_PERIOD_IN_PS = 2500

# Four-high stacks are the slowest cells at the slow corner (an or4 takes over 1 ns), and the
# sampled inputs have no room for them.
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
  sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__o41ai_*

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# clock tree
# Left to itself the tree builder uses clkbuf_16 throughout, and the tree then takes nearly half
# the power of the block in lock.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# hooks
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)/padding.tcl
export POST_CTS_TCL                      = $(FLOW_DIR)/balance_therm_clock.tcl
