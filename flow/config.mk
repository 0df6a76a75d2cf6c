# Trim engine on sky130hd

export DESIGN_NAME = tine_trim
export DESIGN_NICKNAME = tine_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TINE_ROOT)/rtl/tine_trim.sv
export SDC_FILE = $(TINE_ROOT)/flow/tine_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners. The macro runs from 1.62 to 1.98 V over 0 to 70 C, so the slow view
# is the one at 1.60 V and the fast one at 1.95 V, each at the far end of temperature.
TINE_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TINE_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TINE_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5
