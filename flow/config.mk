# Adsteer logic (rtl/, top adsteer_tx) through the stock OpenROAD flow, platform
# sky130hd. Only the deviations from the flow's defaults stand here, each with its
# reason. benches/flow.py runs the flow out of tree:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/flow/config.mk WORK_HOME=<dir> finish
# FLOW_DIR is this folder (absolute); benches/flow.py sets it, and the default
# below finds it from this file's own path when the flow is called by hand.
ifndef FLOW_DIR
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
endif
PDK_ROOT ?= /opt/pdk

# The design and the kit: required by the flow (no default).
export DESIGN_NAME = adsteer_tx
export PLATFORM    = sky130hd

# The logic's five files, leaves first (the flow has no default sources).
export VERILOG_FILES = $(FLOW_DIR)/../rtl/prbs7.sv \
                       $(FLOW_DIR)/../rtl/pam4_map.sv \
                       $(FLOW_DIR)/../rtl/regs.sv \
                       $(FLOW_DIR)/../rtl/train_seq.sv \
                       $(FLOW_DIR)/../rtl/adsteer_tx.sv

# The clocks and port budgets of the logic (required by the flow). The flow
# unsets SDC_FILE before its post-CTS hook runs, so the hook takes the same path
# under a name of its own (ADSTEER_SDC).
export SDC_FILE    = $(FLOW_DIR)/adsteer_tx.sdc
export ADSTEER_SDC = $(FLOW_DIR)/adsteer_tx.sdc

# The flow's default reader takes the SystemVerilog too; slang reads every
# construct of rtl/ as Verilator and Icarus do (notes/logic-rtl-yosys-reader.md).
export SYNTH_HDL_FRONTEND = slang

# No die size by default for a design of one's own: a core 40 % full leaves the
# router room (a trial of this logic routed clean at 40 %).
export CORE_UTILIZATION = 40

# The flow repairs one corner by default (the typical Liberty). Sign-off judges
# the slow and the fast Liberty corner: repair at both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0 ps by default; the judge extracts with the kit's own
# OpenRCX rules and adds the 5 % derate, which the flow's own parasitics do not
# see exactly: repair hold to 50 ps.
export HOLD_SLACK_MARGIN = 0.05

# Port budgets count from the mean clock arrival at the registers once the tree
# is built (the SDC's at_mean_arrival): the flow's own repair after clock-tree
# synthesis runs before its post-CTS hook, so it is skipped and the hook sources
# the SDC again with ::clock_tree_built set, then repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# One CPU: signoff counts a command bench as one core, and the machine is shared.
export NUM_CORES = 1
