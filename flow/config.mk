# trim_ctrl on the kit's OpenROAD flow

FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Time setup at the slow corner and hold at the fast one
# Of the kit's libraries at 1.60 V, the nearest below the macro's 1.62 V, ss at -40 C has
# the slower registers (dfrtp clock-to-q 0.59 ns against 0.57 ns at 100 C). ff at -40 C and
# 1.95 V is faster than ff at 100 C in registers and buffers alike, so it holds the least
# hold margin.
LIBRARY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with 0.1 ns to spare for the step from placement parasitics to the routed SPEF
export HOLD_SLACK_MARGIN = 0.1

# Avoid the cells that make rtl avoids
# Synthesis takes both lists whole. Placement and routing keep the clock buffers and
# inverters for the tree, the delay gates for hold repair and the diode for antenna
# repair, which the synthesis list holds only to keep them out of mapped logic.
CELL_LISTS = $(addprefix $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/,no_synth.cells drc_exclude.cells)
ifneq ($(words $(wildcard $(CELL_LISTS))),2)
  $(error a cell list is missing: $(CELL_LISTS))
endif
AVOIDED = $(shell cat $(CELL_LISTS))
NEEDED = sky130_fd_sc_hd__clkbuf_% sky130_fd_sc_hd__clkinv_% sky130_fd_sc_hd__dlygate4sd% sky130_fd_sc_hd__diode_2
ifeq ($(TRIM_FLOW_STAGE),synth)
  export DONT_USE_CELLS += $(AVOIDED)
else
  export DONT_USE_CELLS += $(filter-out $(NEEDED),$(AVOIDED))
endif

# Build the clock tree from small buffers
# The tree runs every cycle at 50 MHz. With the flow's own choice of clkbuf_8 and
# clkbuf_16 the active supply rose by 28 uA over the Yosys netlist at tt, with clkbuf_4
# by 16 uA, and timing still closed.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

export TNS_END_PERCENT = 100
