PROJECT_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(PROJECT_FLOW_DIR)))
LIBRARY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

# DESIGN
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(PROJECT_FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 40

# CORNERS
# At 1.6 V the library is slower cold than hot (clock to Q of dfrtn_1 is 0.76 ns at -40 C and
# 0.70 ns at 100 C), so the slow corner is the cold one. The fast corner is at 1.95 V, the
# highest supply that the kit characterises, against the 2.0 V of the analog ff_hot corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns, so that timing each corner alone with the derate still meets it.
export HOLD_SLACK_MARGIN = 0.1
