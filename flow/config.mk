DRAWTUNE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DRAWTUNE_ROOT := $(abspath $(DRAWTUNE_FLOW)/..)
DRAWTUNE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DRAWTUNE_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DRAWTUNE_FLOW)/constraint.sdc

# Both corners at once, as sign-off's defaults for the kit; synthesis keeps the typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DRAWTUNE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DRAWTUNE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A few dozen cells: a fixed core with room for the power straps and the 36 pins.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# The tree's timing repair runs in post_cts.tcl, after the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export DRAWTUNE_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DRAWTUNE_FLOW)/post_cts.tcl
# Hold is repaired to 0.35 ns, so the routed block keeps 0.3 ns at the fast corner with the derate.
export HOLD_SLACK_MARGIN = 0.35

# Plain buffers at the ports (the flow's own choice here was a delay cell).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Tie cell padding ahead of every legalisation.
export DRAWTUNE_PADDING = $(DRAWTUNE_FLOW)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(DRAWTUNE_PADDING)
export PRE_CTS_TCL = $(DRAWTUNE_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(DRAWTUNE_PADDING)
export PRE_DETAIL_ROUTE_TCL = $(DRAWTUNE_PADDING)

# Worst slack at each corner, for run.py.
export POST_FINAL_REPORT_TCL = $(DRAWTUNE_FLOW)/corner_slack.tcl

# Fixed seed for the detailed router; the flow's scripts pass no other seed.
export OR_SEED = 1
