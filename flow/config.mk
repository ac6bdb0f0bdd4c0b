# wolquad_ctrl through the stock OpenROAD flow for sky130hd (make -C $FLOW_HOME DESIGN_CONFIG=...)
# The flow's own make lvs fails as installed, so it is left out and run.py stops at finish.

WOLQUAD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wolquad_ctrl
export DESIGN_NICKNAME = wolquad_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(WOLQUAD_ROOT)/rtl/wolquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WOLQUAD_ROOT)/flow/wolquad_ctrl.sdc

# corners
# The kit has no 125 C view: the slow corner is ss at 100 C and 1.60 V, below our 1.71 V,
# and the fast one ff at -40 C and 1.95 V, above our 1.89 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WOLQUAD_ROOT)/flow/post_cts.tcl
export WOLQUAD_SDC = $(SDC_FILE)
