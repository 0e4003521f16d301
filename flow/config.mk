# novrip_control through the stock flow on sky130hd
# Run it from the project's root through measure/flow.py, which sets WORK_HOME under build/.
NOVRIP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = novrip_control
export DESIGN_NICKNAME = novrip_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(NOVRIP_ROOT)/rtl/novrip_control.sv
export SDC_FILE = $(NOVRIP_ROOT)/flow/novrip_control.sdc
export NOVRIP_SDC = $(SDC_FILE)

# The platform holds typical Liberty only, so we repair at both ends of the supply and
# temperature range. The slow library is 1.60 V and 100 C, the fast one 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc

# The core is far larger than the cells need because the power grid's met4 and met5 straps
# are 27 um apart, and a narrower core gets none.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Hold repair runs in our own script after the tree, with the constraints read again.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NOVRIP_ROOT)/flow/post_cts.tcl
export PRE_CTS_TCL = $(NOVRIP_ROOT)/flow/pre_cts.tcl
