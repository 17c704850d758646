export DESIGN_NAME = umbrid_counter
export PLATFORM    = sky130hd

# the flow runs from its own folder, so every path counts from this file
UMBRID_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
UMBRID_ROOT := $(patsubst %/,%,$(dir $(UMBRID_FLOW)))
UMBRID_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(UMBRID_ROOT)/rtl/umbrid_counter.sv
export SDC_FILE      = $(UMBRID_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit has no fast view above 1.95 V, the nearest to the 1.98 V top of VDD18
export CORNERS = slow fast
export SLOW_LIB_FILES = $(UMBRID_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(UMBRID_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1

# The port delays count from the built tree, so the SDC is read again after clock tree synthesis and
# repair runs there instead. SDC_FILE is no longer set at that step, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(UMBRID_FLOW)/post_cts.tcl
export UMBRID_COUNTER_SDC = $(SDC_FILE)
