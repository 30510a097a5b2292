export DESIGN_NAME = cutloss_sinc2
export DESIGN_NICKNAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cutloss_sinc2.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/decimator/constraint.sdc
export DECIMATOR_SDC = $(SDC_FILE)

# The flow takes the period from the SDC by pattern and reads it as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CORNERS
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The port budgets count from the built tree, so timing is repaired once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/decimator/post_cts.tcl
