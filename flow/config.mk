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

# Global route's hook (flow/pre_global_route.tcl): pin access asks for one
# access point a pin, not three, and global route derates met1 by 85 %, not 20 %,
# leaving it to the pin escapes (detailed route started from half the
# violations). The flow note ("flow: the logic through the stock OpenROAD
# flow", section Runs) gives the runs.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl

# Pin access runs in global route, which keeps its access points in the database
# and updates them after each of its repairs, and by default runs again at the
# start of detailed route (about 4.5 CPU minutes here): detailed route takes global
# route's points (-no_pin_access). The other arguments are the stock
# detail_route.tcl's own for this platform (DETAILED_ROUTE_ARGS replaces them).
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Detailed route's hook (flow/pre_detail_route.tcl): when the antenna repair after
# detailed route inserts diodes and routes again, that run computes the access
# points again (one a pin), since the new diodes have none
# (notes/flow-antenna-diode-pin-access.md).
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_detail_route.tcl

# The flow's own metric reports at each stage (report_metrics: TNS, WNS, power,
# ... at every corner, about 3 to 4 CPU s a stage) are read by nothing here: the
# judge times 6_final.odb itself (flow/judge.tcl). Give SKIP_REPORT_METRICS=0 on
# the make command line to have them when looking into a run.
export SKIP_REPORT_METRICS = 1

# The two-drive full adder out of the repair's reach: with the four DCC codes'
# logic, repair_design upsized two sky130_fd_sc_hd__fa_1 to fa_2, and global
# route's pin access (one access point a pin, flow/pre_global_route.tcl) found no
# valid pattern for either instance (DRT-0087, then DRT-0085 for them and their
# neighbours), which stopped the flow (notes/flow-fa2-pin-access.md). The stock
# floorplan's repair (where that upsizing happened) marks no dont-use cells of
# its own: the hook marks the list before it.
export DONT_USE_CELLS += sky130_fd_sc_hd__fa_2
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/pre_floorplan.tcl
