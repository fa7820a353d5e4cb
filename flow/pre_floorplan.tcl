# Hook of the stock flow before its floorplan (PRE_FLOORPLAN_TCL in
# flow/config.mk). The stock floorplan.tcl runs repair_timing (sizeup among its
# moves) on the synthesised netlist without marking DONT_USE_CELLS, which the
# later stages (placement, resize, clock tree, global route) all mark; so its
# sizeup could pick a cell the flow's config keeps out (sky130_fd_sc_hd__fa_2,
# notes/flow-fa2-pin-access.md). The same list is marked here, before it.
if { [info exists ::env(DONT_USE_CELLS)] && $::env(DONT_USE_CELLS) ne "" } {
    set_dont_use $::env(DONT_USE_CELLS)
}
