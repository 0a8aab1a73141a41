# sar_fsm through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Run by flow/fsm/run.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/fsm/config.mk
FSM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FSM_ROOT := $(abspath $(FSM_DIR)/../..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_fsm
export PLATFORM = ihp-sg13g2

# slang reads the SystemVerilog as tools/synth_fsm.tcl does; the flow's slang call defines
# SYNTHESIS, so each clock gate is the kit's sg13g2_lgcp_1 (run.sh counts the two).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FSM_ROOT)/rtl/sar_fsm.sv
export SDC_FILE = $(FSM_DIR)/constraint.sdc

# The kit's Liberty (newer than the flow's copies), the same views the slack script reads.
# Repair at both extremes: slow for setup, fast for hold.
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
# Hold repaired to 0.1 ns over zero: the flow repairs on estimated wires, before routing.
export HOLD_SLACK_MARGIN = 0.1

# About 100 cells (2,100 um2), but the platform's power ring (TopMetal1/2, 16.5 um wide with
# its offset) wants a core of 100 um and 20 um of die around it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most, buffers on the trunk.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler only: the kit's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Time: no IR-drop analysis in the final report, a fixed detailed-route seed. run.sh adds
# MAKE_TRACKS (tracks on the cells' grid), which halves the router's pin access.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export OR_SEED = 7
