# ldo_seq on sky130hd through the stock OpenROAD flow, run by flow/run.sh

export DESIGN_NAME = ldo_seq
export PLATFORM = sky130hd

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQ_ROOT)/rtl/ldo_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/ldo_seq.sdc

# SDC_FILE is unset by the time the clock tree is built, so the hook reads
# the constraints under this name instead.
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/ldo_seq.sdc

# corners, after ss_cold and ff_hot of the analog benches
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan for about 30 cells
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.35

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# The tie cell next to some cells breaks npc.2, so every legalisation pads it.
export SEQ_PAD_TCL = $(SEQ_FLOW_DIR)/pad_tie.tcl
export PRE_DETAIL_PLACE_TCL = $(SEQ_PAD_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQ_PAD_TCL)
export PRE_CTS_TCL = $(SEQ_PAD_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(SEQ_PAD_TCL)

# pins fixed on the bottom edge for the macro's straight wires
export IO_CONSTRAINTS = $(SEQ_FLOW_DIR)/io_pins.tcl

# The flow's own copy of this delay buffer breaks licon.8a in Magic's full
# rules, which the macro's sign-off runs on every cell, so it is not used.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

# Only the single-drive cells are used, because each net here drives a few
# gates at 32 MHz and every transistor is simulated in the whole-circuit
# benches. The fill cells are placed by name, so the patterns leave them be.
export DONT_USE_CELLS += $(foreach drive,2 4 6 8 12 16,sky130_fd_sc_hd__*_$(drive))
