# albanc_ctrl through the stock OpenROAD flow (ORFS), platform ihp-sg13g2.
#
# Read by the flow's own Makefile: flow/run.sh calls
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<a folder under build/> NUM_CORES=2
# so that nothing is written under $FLOW_HOME. The logic is combinational (architecture, section
# Logic): six cells from synthesis (three and2, three nand2), timed against a virtual clock
# (constraint.sdc).

# This file's folder and the project's root, whatever the flow's working folder is.
ALBANC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ALBANC_ROOT := $(abspath $(ALBANC_FLOW)/..)

export DESIGN_NAME   = albanc_ctrl
export PLATFORM      = ihp-sg13g2

export VERILOG_FILES = $(ALBANC_ROOT)/rtl/albanc_ctrl.sv
export SDC_FILE      = $(ALBANC_FLOW)/constraint.sdc

# Floorplan. An explicit core: CORE_UTILIZATION gives a core too small for the platform's power
# rings and straps (PDN-0185). 65 um square inside the platform's 17.5 um ring margin.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.65

# Timing at both ends of the library, so that repair sees setup at slow and hold at fast:
# slow = 1.08 V, 125 C; fast = 1.32 V, -40 C (the platform's stock Liberty).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair until 0.1 ns of slack is left at each check, not merely zero.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
