# flow: the logic through the stock OpenROAD flow (bench flow)

Failures met while building bench flow (`benches/flow.py`, `flow/`), each with its
cause and fix. Figures of the runs are in the last section.

- Seen: `set_power_activity -input_ports clk_word -density 0.25` stopped with
  STA-0310 ("activity cannot be set on clock ports"), once for each clock.
  Cause: OpenSTA takes a clock port's activity from its `create_clock` alone.
  Fix: the judge sets no activity on the clock ports; both clocks are primary
  ports of the logic (no divided clock), so their two transitions a period come
  from their `create_clock` of 8 and 4 ns. The data and bus inputs get theirs with
  `-density` (flow/judge.tcl).
- Seen: the flow's SDC files (`1_synth.sdc`, `4_cts.sdc`, written by `write_sdc`)
  hold no `set_timing_derate`, though flow/adsteer_tx.sdc sets it.
  Cause: OpenSTA's `write_sdc` does not write derates; the flow's stages read the
  SDC that the stage before them wrote.
  Fix: the derate is in the project's SDC, which the flow reads in synthesis and
  again after clock-tree synthesis (flow/post_cts.tcl), and the judge sets it again
  in its own session. The figure `derate_pct` is not read from an SDC file: the
  judge reads it back by its effect, the rising clock arrival at every register's
  clock pin with the derate set and with it removed (late and early; the smallest
  of the four figures of the two corners is printed).
- Seen: `sta::vertex_worst_arrival_path` returned NULL on a register's clock pin in
  a fresh session. Cause: no timing had been updated yet. Fix: the judge calls
  `sta::worst_slack_cmd max` before each read of an arrival.
- Seen, not a failure: the detailed router's first iteration left 30 violations;
  later iterations cleared them (route log "Number of violations = 0", and the
  judge's own `drt::check_drc` on 6_final.odb counted 0 markers at both corners).
- Seen, not a failure: the two clock trees are not balanced with each other: at
  ss_100C_1v60 the clock network delay is about 0.87 ns to the clk_word registers
  and 0.52 ns to the clk_load registers. The word-to-load crossing (`drv_q` through
  the 2:1, `tog_q` through the XOR) still meets setup and hold with the derate
  (worst clk_load setup +1.18 ns at slow, on `first_q` through the 2:1 into
  `tx_data_o`). Later found to rest on a zero-cycle hold at the load edge
  aligned with the word edge, and the judge's timer had no wires; both fixed
  (`notes/flow-spef-serialiser-edge.md`).
- Seen: bench flow took 1143 CPU s in the clean-clone CI run (flow 1078 s of
  stages, judge 32 s): pin access 4 min 11 s in global route and 4 min 41 s again
  at the start of detailed route, and detailed route's own iterations about 7
  minutes from 1009 violations after the 0th. Causes, found on the CI run's logs
  and on this tree's 4_cts.odb and 5_1_grt.odb replayed alone (`pin_access`, then
  `detailed_route -no_pin_access`, one thread, under perf and gdb samples):
  - pin access checks every candidate access point of every pin with the
    router's DRC engine, once for each distinct cell placement (master and
    orientation; site and track pitches coincide, so 154 here), about 50 ms a
    point (5462 points; most of the time in the DRC engine's set-up of each
    check's polygons, `initNet_pins_polygonCorners`). It is not the power grid
    (with every power-grid wire removed: 224 against 282 s) nor the supply pins
    (disconnected: no change). With `-min_access_points 1` it checked 2591
    points in 88 s.
  - detailed route runs its own pin access again though global route keeps its
    access points in the database and updates them after each of its repairs:
    with `-no_pin_access` on the same 5_1_grt.odb it routed the same wires
    (51190 um, 13130 vias, the same violation counts each iteration).
  - met1 carried 46 % of global route's wiring (the platform derates every
    layer by 20 %; met3 was 7 % full), where the li1 pins' mcon escapes land:
    846 of the 1009 violations were on met1 (526 shorts). Global usage was low
    (35 % of met1, 32 % of met2, no overflow), so it is local crowding at the
    pins, not the core utilisation; placement density and cell padding were
    not tried (they move the placement, and with it the slacks).
  - antenna repair found nothing (0 violations at global and detailed route)
    and cost nothing; fill cells and metal fill 4 s; the GDS merge 4 s; the
    flow's own metric reports about 3 to 4 s in each of six stages.
  Fix (flow/config.mk, flow/pre_global_route.tcl, benches/flow.py): pin access
  asks for one access point a pin (the stock global_route.tcl gives no way to
  pass it, so the hook wraps its `pin_access`); detailed route takes global
  route's points (`-no_pin_access` in DETAILED_ROUTE_ARGS, the other arguments
  the stock ones); global route derates met1 by 85 % (set in the hook, so
  placement and clock-tree synthesis are unchanged); the flow's metric reports
  are skipped (SKIP_REPORT_METRICS); the bench makes the final report's target
  (6_final.odb) and not `finish`, whose GDS merge nothing reads. Runs 3 to 5
  below give the figures.
- Seen: the hook's first run stopped in global route with `can't read
  "::adsteer_min_access_points": no such variable`. Cause: the stock
  global_route.tcl sources PRE_GLOBAL_ROUTE_TCL inside a procedure, so a plain
  `set` in the hook made a local. Fix: the hook sets the global
  (`set ::adsteer_min_access_points 1`).
- Seen, not a failure of a row: the flow's own repair after global route (its
  parasitics estimated from the global routes, the SDC's derate in) finds two
  setup violations at the slow corner before repairing them (worst -0.046 ns
  on `u_train_seq.fe_offset_o[5]` in run 3, -0.123 ns in run 4; +0.045 and
  +0.051 ns after), while the judge prints +1.0889 ns: the judge's timer is not
  annotated with the extracted parasitics (the flow_unannotated row, not built
  yet). A scratch copy of flow/judge.tcl with the SPEF written and read back
  (`define_process_corner`, `write_spef`, `read_spef`; 47 drivers still
  unannotated; not committed) gave on run 3's / run 4's 6_final.odb: setup
  +0.288 / +0.540 ns and hold +0.272 / +0.260 ns at slow, setup +2.564 /
  +2.566 ns and hold +0.139 / +0.141 ns at fast. Fixed since: the judge writes
  the SPEF and reads it back, and bench flow prints `unannotated_drivers`
  (`notes/flow-spef-serialiser-edge.md`).
- Seen: the SDC budgeted `tx_data` against the rising edge of `clk_load`, while
  the serialisers load it on `ld` = `~clk_load`; with a falling-edge register
  in the load domain the derate read back fell to 1.39 %. Causes and fixes:
  `notes/flow-spef-serialiser-edge.md`.

## Runs

- Run 1 (outside signoff, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
  ... finish` into build/flow/work, then `python3 benches/flow.py --judge-only`):
  flow 7 min 29 s wall, 7 min 9 s user CPU (one core). Judge (three openroad
  sessions) 18 s. Figures: route_violations 0 (0 DRC markers, 0 unrouted of 1908
  signal nets), setup / hold slack +0.867 / +0.089 ns at ss_100C_1v60 (OpenRCX max
  rules), +2.619 / +0.061 ns at ff_n40C_1v95 (min rules), derate read back 5.00 %
  on 393 clock pins, 1796 cells (6395 instances with taps, fill and decap), core
  46556 um2, logic power 7.02 mW at tt_025C_1v80 (nominal rules, activity of
  flow/judge.tcl). The worst hold at both corners is the removal check of the load
  domain's reset register (`rst_load_q`) at the `tx_data` flops, +0.06 ns at fast.
- Run 2 (`signoff sim signoff/lane.toml flow`, no corner; work folder under
  `$SIGNOFF_DIR`): 8 min 58 s wall, 8 min 0 s user and 14 s system CPU (flow 520 s,
  judge 17 s). The same figures to every digit printed as run 1; signoff: all six
  rows met (route_violations 0, setup_slack_slow +0.8672 ns, hold_slack_slow
  +0.0886 ns, setup_slack_fast +2.6192 ns, hold_slack_fast +0.0606 ns, flow_derate
  5 %).
- The energy budget with that power (`model/energy.py --corner tt_1v80_25C --dcc 15
  --post 12 --lane-pj 4.33 --flow-power build/flow/work/logic_power.txt`, ngspice
  slices on the schematic): logic 7.020 mW, 0.8775 pJ/bit; lane and logic 5.330
  pJ/bit without the far end's share, 6.809 pJ/bit with it; the lane's budget alone
  4.453 pJ/bit against bench lane's 4.33 (a figure given on the command line, not
  rerun).
- Run 3 (this tree before the cost cut, `python3 benches/flow.py --work
  /tmp/...`, outside signoff, the machine nearly idle at its start): 1192 CPU s
  (1174 user, 18 system; flow 1175 s and judge 37 s of wall time). Figures the
  same to every digit as the clean-clone CI run's (its command.log): 0
  route violations (0 DRC markers, 0 unrouted of 2036 signal nets), setup /
  hold +1.0889 / +0.1764 ns at slow, +2.6178 / +0.1103 ns at fast, derate 5.00 %
  on 404 clock pins, 1919 cells, core 47745.8 um2, 7.0600 mW.
- Run 4 (`make flow` with the cost cut, outside signoff, load 4 on 8 cores):
  flow 354 s and judge 26 s of wall time, 381 CPU s of flow and judge. Run 5
  (`signoff sim signoff/lane.toml flow --corner tt_1v80_25C`, load 2.5 to 4):
  flow 350 s and judge 35 s of wall time, 385 CPU s; signoff: the six flow rows
  met (route_violations 0, setup_slack_slow +1.0889 ns, hold_slack_slow
  +0.1764 ns, setup_slack_fast +2.6178 ns, hold_slack_fast +0.1103 ns,
  flow_derate 5 %), flow_unannotated not measured as before. Every printed
  figure of both runs is the same to every digit as run 3's and the CI run's.
  The databases from synthesis to clock-tree synthesis are the same as run 3's
  (the flow's own sha1 of each stage's odb); from global route on they differ:
  the repair after global route resized 2 cells and swapped the pins of 1
  (run 3: resized 1), and detailed route left 51014 um of wire (met1 14324,
  met3 11620 um) against 51190 um (met1 22303, met3 4387 um). Runs 4 and 5
  gave the same databases (odb sha1 of each stage the same), and so did a run
  like run 4 with the flow's metric reports still on (491 CPU s at load 4.7).

- Run 6 (`signoff sim signoff/lane.toml flow --corner tt_1v80_25C`, the RTL with
  the PRBS7 checker's lock, REG_ERR, CHK_STAT and the assertions outside
  synthesis, and the detailed-route hook, notes/flow-antenna-diode-pin-access.md):
  flow 290 s and judge 19 s of wall time, 309 CPU s; route_violations 0,
  setup / hold +0.7485 / +0.0707 ns at slow, +2.6188 / +0.0501 ns at fast,
  derate 5 %, 2470 cells, core 59019 um2, logic power 7.74 mW; flow_unannotated
  not measured as before. Against run 5: 551 cells and 11273 um2 more (the
  checker's expected word, 64 flops, and its XOR tree), setup slack at slow 0.34
  ns less. Global route's timing repair started from -0.358 ns (worst at
  `u_train_seq.dcc_q[3]`, then `reg_rdata`) on the flow's own estimate and ended
  at +0.009 ns after 14 resizes. Before the write decode took its present form,
  a run of the same RTL otherwise stopped in detailed route after an antenna
  repair (the note above).
- Run 7 (`signoff sim signoff/lane.toml flow --corner tt_1v80_25C`, load 4 to 6
  on 8 cores), the tree of run 5 with the SPEF read back in the judge, `tx_data` budgeted
  against `clk_load`'s falling edge and the 2:1 of
  `notes/flow-spef-serialiser-edge.md`: flow 257 s and judge 20 s of wall time,
  278 CPU s; every printed figure the same to every digit as that note's run C.
  signoff: the seven flow rows met: route_violations 0 (0 DRC markers, 0
  unrouted of 2133 signal nets), setup_slack_slow +0.1391 ns, hold_slack_slow
  +0.2205 ns, setup_slack_fast +1.0819 ns, hold_slack_fast +0.0792 ns,
  flow_derate 5 % (read back on 437 clock pins), flow_unannotated 0 (53
  unannotated drivers at each corner, none with a load: 43 clock-tree dummy
  loads, two tie cells' unused outputs, eight half adders' unused sums); 2026 cells, core 50068.0 um2, logic
  power 9.05 mW. Worst slack to `tx_data` against the falling edge: setup
  +0.1932 / +1.0819 ns, hold +2.4576 / +1.7843 ns (slow / fast); word-to-load
  crossing: setup +0.1524 / +1.2794 ns, hold +1.0098 / +0.3008 ns.
  Run 8 (`make flow`, outside signoff, after a change to comments of
  rtl/pam4_map.sv only): flow 230 s and judge 25 s of wall time, 256 CPU s;
  every printed figure the same to every digit as run 7's.
- Run 9 (`make flow`, outside signoff, with other simulations on the machine), the
  three changes together: the far end's request id and fail cause 4 (run 5's
  handshake), the checker's lock, REG_ERR and the assertions (run 6), the SPEF
  round trip, the falling-edge `tx_data` budgets and the 2:1 of run 7: flow 431 s
  and judge 24 s of wall time, 456 CPU s; route_violations 0 (0 DRC markers, 0
  unrouted of 2595 signal nets), setup / hold +0.1097 / +0.2321 ns at slow,
  +1.0944 / +0.0931 ns at fast, derate 5 % (514 clock pins), unannotated_drivers 0
  (56 more at each corner that drive no load), 2518 cells, core 60583.1 um2, logic
  power 9.72 mW. The worst slow setup is now the word-to-load crossing (+0.1097
  ns); `tx_data` against the falling edge: setup +0.2297 / +1.0944 ns, hold
  +2.4396 / +1.7768 ns (slow / fast).
- Run 10 (`make flow`, outside signoff, with a model test suite running beside it),
  the RTL with the duty tracking of mission mode (train_seq's tracking counters,
  CTRL.track_off, the TRACK register): flow 803 s and judge 54 s of wall time, 603
  CPU s of flow and judge; route_violations 0 (0 DRC markers, 0 unrouted of 2737
  signal nets), setup / hold +0.0433 / +0.1924 ns at slow, +1.0960 / +0.0538 ns at
  fast, derate 5 % (528 clock pins), unannotated_drivers 0 (59 more that drive no
  load), 2639 cells, core 63425.8 um2, logic power 9.65 mW. The worst slow setup is
  still the word-to-load crossing, +0.0433 ns (run 9: +0.1097): the placement of
  121 more cells moved it, not a tracking path (the tracking registers are
  word-domain only); `tx_data` against the falling edge: setup +0.2342 / +1.0960
  ns, hold +2.4463 / +1.7800 ns (slow / fast); the crossing's hold +1.1101 /
  +0.3352 ns.
- Runs 11 and 12 (`python3 benches/flow.py`, outside signoff, with the logic
  bench or a second flow's neighbour simulations on the machine), the RTL with the
  four DCC codes, the slot loop, slot tracking and the per-phase registers: both
  stopped in global route's pin access (DRT-0085 after DRT-0087 on two
  sky130_fd_sc_hd__fa_2), run 12 after fa_2 was made a dont-use cell, which the
  floorplan's repair does not mark (notes/flow-fa2-pin-access.md).
- Run 13 (the same bench; flow/pre_floorplan.tcl marks the dont-use list): flow
  1098 s of wall time, 1120 CPU s of flow and judge; route_violations 0 (0 of 3614
  signal nets unrouted), setup / hold -2.3789 / +0.2437 ns at slow, +1.0481 /
  +0.0868 ns at fast, 3516 cells, core 79128.4 um2, logic power 11.20 mW.
  The slow setup failed on the slot step (notes/logic-slot-step-timing.md);
  `tx_data` against the falling edge +0.0640 ns, the crossing +0.0083 ns.
- Run 14 (the same bench, the slot step's candidates from registers): flow 1849 s
  of wall time (its detailed route took 28 stubborn-tile iterations, then an
  antenna diode and the hook's second call), 1908 CPU s; route_violations 0,
  setup / hold -1.5728 / +0.1678 ns slow, +1.0539 / +0.0417 ns fast, 3630 cells,
  core 80677.4 um2, logic power 11.20 mW; still the slot step (a ripple +-1 adder).
- Run 15 (the same bench, each code's +-1 made once): flow 702 s of wall time,
  755 CPU s; route_violations 0 (0 of 3641 unrouted), setup / hold -0.0186 /
  +0.2328 ns slow, +1.0743 / +0.0658 ns fast, 3530 cells, core 79128.4 um2, logic
  power 10.30 mW; the slot tracking's judgement. Run 16 (majorities without an
  adder, the slot tracking's run from registers): 562 s, 614 CPU s;
  route_violations 0, setup / hold -0.0824 / +0.2638 ns slow, +1.0677 / +0.0962 ns
  fast, 3484 cells, core 79257.3 um2, 11.40 mW; now DCC_CODE's four-code sum.
- Run 17 (the same bench, DCC_CODE's sum from the registered pins; the tree of
  commit "Slow-corner setup: majorities without an adder ..."): flow 771 s and
  judge 59 s of wall time, 822 CPU s; route_violations 0 (0 of 3496 signal nets
  unrouted), setup / hold +0.0492 / +0.1996 ns slow, +1.0751 / +0.0759 ns fast,
  derate 5 % (640 clock pins), unannotated_drivers 0, 3382 cells, core 78870.6
  um2, logic power 11.20 mW. The worst slow setup is the word-to-load crossing
  again (+0.0492 ns; run 10: +0.0433); `tx_data` against the falling edge +0.1628
  / +1.0751 ns setup (slow / fast).
- Run 18 (`make flow`, outside signoff, with the CI's run on most cores), the RTL
  with the chopped slot loop (one code a detector, two passes, their mean, the
  common re-centre, SLOT_P1 / SLOT_P2, `sd_chop` among the word-clock outputs of
  flow/adsteer_tx.sdc): a first try stopped on `sd_chop` unconstrained and showed
  -0.98 ns of slow setup through the passes' mean adder into code_q (fixed: the
  mean registered at pass 2's end). The run on that fix (tree of commit "train_seq:
  the passes' mean taken into a register ..."): flow 987 s and judge 48 s of wall
  time, 1033 CPU s; route_violations 0 (0 of 3789 signal nets unrouted), setup /
  hold -0.0646 / +0.1226 ns slow, +1.0717 / +0.0537 ns fast, derate 5 % (681 clock
  pins), unannotated_drivers 0, 3676 cells, core 83555.1 um2, logic power 11.50 mW.
  The worst slow setup (VIOLATED, -0.06 ns): state_q -> the reading's mux and
  count -> the slot judgement -> its chop XOR -> the step's mux -> code_q[14]. Not
  yet run: the step's two code sets swapped by the chop state from registers (no
  XOR behind the judgement). `tx_data` against the falling edge +0.1593 / +1.0717
  ns setup (slow / fast); word-to-load crossing setup +0.0949 ns slow.
- Run 19 (`make flow`, outside signoff, with two clock-path simulations beside
  it), run 18's RTL with the slot step's two code sets swapped by the chop state
  (`s_codes` chosen by the judgement as read, no XOR behind it): flow 822 s and
  judge 77 s of wall time, 887 CPU s; route_violations 0 (0 of 3942 signal nets
  unrouted), setup / hold -0.0405 / +0.2277 ns slow, +1.0662 / +0.0759 ns fast,
  derate 5 % (681 clock pins), unannotated_drivers 0, 3832 cells, core 85548.3 um2,
  logic power 11.50 mW. Not met. The worst slow setup (-0.04 ns) was no longer the
  slot step: state_q -> the state's decode (or3b) -> the reading's mux -> the
  majority -> the duty loop's flip compare against first_q (a half adder) -> the
  common step's choice -> code_q[6]; the flow's own repair after global route left
  -0.193 ns there on its estimate, so no margin of the repair reaches it. Not
  committed alone: run 20 takes it with the state flags.
- Run 20 (`make flow`, outside signoff, with two clock-path simulations beside
  it), run 19's RTL with the slot loop's new end rule (a reversal in a detector's
  last two steps, three settled rounds in a row) and the reading's states as
  flags of their own (duty_st_q, slot_st_q, set from state_d; tracking's from
  done_q): flow 1055 s and judge 67 s of wall time, 1116 CPU s; route_violations
  0 (0 of 3989 signal nets unrouted), setup / hold +0.0167 / +0.2604 ns slow,
  +1.0879 / +0.1042 ns fast, derate 5 % (687 clock pins), unannotated_drivers 0,
  3876 cells, core 85682.2 um2, logic power 10.90 mW. Met at both corners. The
  worst slow setup is the word-to-load crossing again (+0.0167 ns); `tx_data`
  against the falling edge +0.2067 / +1.0879 ns setup (slow / fast).

CPU s of each stage (user + system, from each stage log's `Elapsed time`
line; the CI run's folder, run 3, run 4, run 5):

| stage | CI run | run 3 | run 4 | run 5 |
|---|---|---|---|---|
| synthesis (1_*) | 13.8 | 12.5 | 12.0 | 11.0 |
| floorplan (2_*) | 11.3 | 13.5 | 9.3 | 7.4 |
| placement (3_*) | 33.0 | 31.6 | 20.6 | 19.0 |
| clock-tree synthesis and its hook (4_1) | 14.1 | 14.1 | 7.5 | 8.5 |
| global route (5_1), of it pin access | 275.8, 251 | 288.8, 264 | 89.2, 74 | 70.2, 51 |
| detailed route (5_2), of it pin access | 707.1, 281 | 738.4, 267 | 173.2, none | 191.0, none |
| fill cells and metal fill (5_3, 6_1) | 4.2 | 4.7 | 3.7 | 4.8 |
| GDS merge (6_1_merge) | 4.3 | 4.7 | not made | not made |
| final report (6_report) | 14.5 | 12.9 | 10.1 | 11.3 |
| all stages | 1078 | 1121 | 326 | 323 |
| bench (flow and judge, as benches/flow.py prints it) | 1143 | 1192 | 381 | 385 |

Pin access is the CPU time of the DRT-0267 line after it in each log. The load
on the machine moves these figures by 15 to 30 % between runs (the same pin
access: 51 s in run 5, 74 s in run 4, 88 to 94 s in trials at load 5 to 7);
the violation counts and wire lengths do not move. Detailed route's iterations
(CPU s of each): run 3 108, 87, 89, 78, 41, 2 (1009, 464, 363, 98, 22, 0
violations after each); run 4 41, 55, 37, 47, 0 (559, 134, 120, 3, 0).
Trials on run 3's 4_cts.odb (global and detailed route only, one at a time,
load 4 to 7): detailed route without its pin access 497 s; with one access
point a pin 345 s (1166 violations after the 0th); and met1 derated by 70, 85
and 95 % 230, 195 and 178 s; two access points a pin with met1 at 85 %: pin
access 164 s, detailed route 177 s.

