# flow: global route's pin access found no pattern for two fa_2 cells

- Seen: bench flow (`python3 benches/flow.py`, build/flow/work) on the RTL with
  the four DCC codes, the slot loop and the per-phase registers stopped in global
  route: pin access (one access point a pin, flow/pre_global_route.tcl) warned
  DRT-0087 "No valid pattern for unique instance" for two instances, both
  sky130_fd_sc_hd__fa_2, then DRT-0085 "Valid access pattern combination not
  found" for them and five neighbours, and global_route.tcl ended with error
  DRT-0085. The synthesised netlist had 55 full adders, all fa_1 (the PRBS7
  checker's count and the sum of the four codes behind DCC_CODE); the two fa_2
  were repair_design's upsizing of two of them.
- Cause: the two-drive full adder's pins leave no valid access pattern on the
  tracks where placement put those two instances with one access point a pin;
  the tree before had no fa_2 after repair, so the case never arose.
- Fix: flow/config.mk adds sky130_fd_sc_hd__fa_2 to DONT_USE_CELLS. That alone
  did not do (the second run stopped the same way, at two other fa_2): the
  upsizing is the stock floorplan's repair_timing (sequence unbuffer, sizeup, swap,
  vt_swap), and floorplan.tcl marks no dont-use cells, unlike placement, resize,
  clock tree and global route. A floorplan hook (flow/pre_floorplan.tcl,
  PRE_FLOORPLAN_TCL) marks DONT_USE_CELLS before it. The run after the change is
  in notes/flow.md.
