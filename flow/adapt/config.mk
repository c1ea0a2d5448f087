export DESIGN_NAME = adapt
export DESIGN_NICKNAME = adapt
export PLATFORM = sky130hd

export VERILOG_FILES = $(ADAPT_ROOT)/rtl/adapt.sv
export SDC_FILE = $(ADAPT_ROOT)/flow/adapt/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit's slowest view at 1.60 V (at 1.60 V the cold one is slower than the 100 C one) and its
# fastest at 1.95 V, -40 C. Neither has 1.62 V, 1.98 V or 125 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5
