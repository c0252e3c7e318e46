# ORFS configuration for sumac_cal (SUMAC_ROOT comes from the Makefile)
export DESIGN_NAME = sumac_cal
export DESIGN_NICKNAME = sumac_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(SUMAC_ROOT)/rtl/sumac_cal.sv
export SDC_FILE = $(SUMAC_ROOT)/flow/constraint.sdc

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup past zero, or the pass-through paths stop at about 0.2 ns of slack at ss
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# Plain port buffers. The default is a delay buffer, which costs 0.5 ns on the pass-through
# paths at ss.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
