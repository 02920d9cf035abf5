# Calibration controller on the stock sky130hd flow
PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# ABC counts in ps, and the flow would otherwise take the SDC's 1000 ns as 1000 ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Slow and fast corners, repaired together
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Hold repair otherwise picks clkdlybuf4s15_1, which breaks Magic's licon.8a
export DONT_USE_CELLS += $(shell cat $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells)

export SKIP_REPORT_METRICS = 1

# Detailed routing reuses the access points of global routing. Finding them
# again took as long as the routing itself.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
